# Leaf cell operating points

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# The OTA, CMFB and bias are read at the operating point that closes benches/ota.sp, which
# holds the core in amplify at the levels of its own transient. The comparator is clocked,
# so it is read from the transient of benches/thresholds.sp.
set benches {
    ota {
        anchor {^let op_ok}
        save {}
    }
    thresholds {
        anchor {^linearize}
        save {
            @m.xdut.xcomp3.xm0.msky130_fd_pr__nfet_01v8[id]
            @m.xdut.xcomp3.xm0.msky130_fd_pr__nfet_01v8[vds]
            @m.xdut.xcomp3.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
        }
    }
}

lassign $argv bench
if {$argc != 1 || ![dict exists $benches $bench]} {
    puts stderr "usage: tclsh scripts/leaf_op.tcl ota|thresholds"
    exit 2
}

proc dev {inst model param} {
    return "@m.$inst.msky130_fd_pr__$model\[$param\]"
}

# name the figures of each bench
set ota xdut.xota
set fig(ota) [list \
    vdd "v(vdd_core)" \
    vbn "v(vbn)" vcp "v(vcp)" vbp "v(vbp)" vcmi "v(vcmi)" vcm "v(vcm)" cmfb "v(cmfb)" \
    inp "v(sn)" inn "v(sp)" outp "v(outp)" outn "v(outn)" \
    ota_tail_ua "[dev $ota.xm0 nfet_01v8 id] * 1e6" \
    ota_m1_ua "[dev $ota.xm1 nfet_01v8_lvt id] * 1e6" \
    ota_m2_ua "[dev $ota.xm2 nfet_01v8_lvt id] * 1e6" \
    ota_m7_ua "[dev $ota.xm7 pfet_01v8 id] * 1e6" \
    ota_m8_ua "[dev $ota.xm8 pfet_01v8 id] * 1e6" \
    ota_m13_ua "[dev $ota.xm13 pfet_01v8 id] * 1e6" \
    ota_m14_ua "[dev $ota.xm14 pfet_01v8 id] * 1e6" \
    ota_m13_gm_ms "[dev $ota.xm13 pfet_01v8 gm] * 1e3" \
    ota_m13_cgg_ff "[dev $ota.xm13 pfet_01v8 cgg] * 1e15" \
    ota_boost_ua "[dev $ota.xm9 nfet_01v8_lvt id] * 1e6" \
    ota_m1_gm_ms "[dev $ota.xm1 nfet_01v8_lvt gm] * 1e3" \
    ota_tail "[dev $ota.xm0 nfet_01v8 vds]" \
    ota_x1 "[dev $ota.xm9 nfet_01v8_lvt vgs]" \
    ota_g1 "[dev $ota.xm9 nfet_01v8_lvt vds]" \
    ota_y1 "v(vdd_core) - [dev $ota.xm7 pfet_01v8 vds]" \
    ota_m0_vdsat "abs([dev $ota.xm0 nfet_01v8 vdsat])" \
    ota_m7_vdsat "abs([dev $ota.xm7 pfet_01v8 vdsat])" \
    ota_m13_vdsat "abs([dev $ota.xm13 pfet_01v8 vdsat])" \
    bias_core_ua "[dev xbias.xm2 pfet_01v8_lvt id] * 1e6" \
    bias_na_ua "[dev xbias.xm1 pfet_01v8_lvt id] * 1e6" \
    bias_vbn_ua "[dev xbias.xm23 nfet_01v8 id] * 1e6" \
    bias_trim0_ua "[dev xbias.xm19 pfet_01v8_lvt id] * 1e6" \
    bias_trim1_ua "[dev xbias.xm21 pfet_01v8_lvt id] * 1e6" \
    bias_replica_ua "[dev xbias.xm24 nfet_01v8 id] * 1e6" \
    bias_load_ua "[dev xbias.xm25 pfet_01v8 id] * 1e6" \
    bias_control_ua "[dev xbias.xm41 pfet_01v8 id] * 1e6" \
    bias_vcp_ua "[dev xbias.xm27 nfet_01v8 id] * 1e6" \
    bias_vcmi_ua "[dev xbias.xm30 nfet_01v8_lvt id] * 1e6" \
    bias_startup_ua "[dev xbias.xm6 pfet_01v8 id] * 1e6" \
    bias_na "[dev xbias.xm3 nfet_01v8 vgs]" \
    bias_pb "v(vdd) - [dev xbias.xm2 pfet_01v8_lvt vgs]" \
    bias_nr "[dev xbias.xm3 nfet_01v8 vgs] - [dev xbias.xm4 nfet_01v8 vgs]" \
    bias_stb "[dev xbias.xm5 nfet_01v8 vgs]" \
    bias_tr "[dev xbias.xm24 nfet_01v8 vds]" \
    bias_py "v(vdd) - [dev xbias.xm25 pfet_01v8 vds]" \
    bias_nc3 "v(vcp) + [dev xbias.xm28 pfet_01v8_lvt vgs]" \
    bias_nr4 "v(vcmi) - [dev xbias.xm30 nfet_01v8_lvt vgs]" \
]
set comp xdut.xcomp3
set fig(thresholds) [list \
    comp_tail_peak_ua "1e6 * cmp_tail_peak" \
    comp_tail_reset "cmp_tail_reset" \
    comp_p_reset "cmp_tail_reset + cmp_p_reset" \
    comp_supply_ua "-1e6 * cmp_supply / 6" \
    comp_charge_fc "-1e15 * cmp_supply / 6 * 100n" \
]
set measures(thresholds) [list \
    "meas tran cmp_tail_peak max [dev $comp.xm0 nfet_01v8 id] from=2u to=26.6u" \
    "meas tran cmp_tail_reset find [dev $comp.xm0 nfet_01v8 vds] at=2.04u" \
    "meas tran cmp_p_reset find [dev $comp.xm1 nfet_01v8_lvt vds] at=2.04u" \
    "meas tran cmp_supply avg i(vsub) from=2u to=26.6u" \
]
set measures(ota) {}

# run the bench on the schematic at tt
puts "leaf_op: signoff sim $bench at tt on the schematic"
if {[catch {exec signoff sim signoff/armstage.toml $bench --corner tt --schematic >@ stdout 2>@ stderr}]} {
    puts stderr "leaf_op: signoff sim $bench failed"
    exit 1
}
set sim build/signoff/armstage.sim.$bench
set run $sim/spec/$bench/tt
set work build/op/$bench
file delete -force $work
file mkdir $work
file copy $run/cells.spice $sim/spice/.spiceinit $work

# add the probes ahead of the anchor line
set probes {}
foreach line $measures($bench) {
    lappend probes $line
}
foreach {name expr} $fig($bench) {
    lappend probes "let op_$name = $expr" "echo \"op $name = \$&op_$name\""
}
set deck {}
set placed 0
set channel [open $run/run.sp]
foreach line [split [read $channel] \n] {
    if {[regexp [dict get $benches $bench anchor] $line]} {
        lappend deck {*}$probes
        set placed 1
    }
    if {[string match .control* $line]} {
        foreach vector [dict get $benches $bench save] {
            lappend deck ".save $vector"
        }
    }
    lappend deck $line
}
close $channel
if {!$placed} {
    puts stderr "leaf_op: no line of $run/run.sp matches [dict get $benches $bench anchor]"
    exit 1
}
set channel [open $work/op.sp w]
puts $channel [join $deck \n]
close $channel

# Run it where its own .spiceinit is read, the error output in its own file, because in one
# file ngspice's notes can land inside a printed figure.
puts "leaf_op: ngspice $work/op.sp"
if {[catch {exec sh -c "cd $work && ngspice -b op.sp > op.log 2> op.err"}]} {
    puts stderr "leaf_op: ngspice failed, see $work/op.log and $work/op.err"
    exit 1
}

# collect the figures
set channel [open $work/op.log]
set values {}
foreach line [split [read $channel] \n] {
    if {[regexp {^op (\S+) = (\S+)$} $line -> name value]} {
        dict set values $name $value
    }
}
close $channel
set stamp [clock format [clock seconds] -format %Y-%m-%d]
set channel [open $work/op.txt w]
puts $channel "# benches/$bench.sp at tt, 1.8 V, 27 C, schematic, run of $stamp"
foreach {name expr} $fig($bench) {
    if {![dict exists $values $name]} {
        puts stderr "leaf_op: no value for $name in $work/op.log"
        exit 1
    }
    set line [format "%-20s %10.4g" $name [dict get $values $name]]
    puts $channel $line
    puts $line
}
close $channel
puts "leaf_op: wrote $work/op.txt"
