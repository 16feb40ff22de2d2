* Switch on-resistance

* feed the supply and gate levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* make VCMI
xbias high low high vcmi vbn vcp vbp vdd 0 bias

* sweep one node, 10 mV across every switch
vx a 0 0.9
ex am 0 vol='v(a) - 0.01'
vsin am bin 0
vsfb am bfb 0
vsrs am brs 0

* turn the switches on
xin a bin high low vdd 0 sw_input
xfb a bfb high low vdd 0 sw_feedback
xrs a brs high low vdd 0 sw_reset

* place the top-plate and reference switches
vt at 0 0.7
et atm 0 vol='v(at) - 0.01'
vst atm bt 0
xtop at bt high 0 sw_top
vp ap 0 1.15
ep apm 0 vol='v(ap) - 0.01'
vsp apm bp 0
xrefp ap bp low vdd sw_refp
vn an 0 0.65
en anm 0 vol='v(an) + 0.01'
vsn anm bn 0
xrefn an bn high 0 sw_refn

.control
set num_threads=1

* put the top-plate switch at VCMI
op
let vcmi_op = v(vcmi)
alter vt dc = $&vcmi_op
let vcmi_mv = vcmi_op * 1000
echo "vcmi_mv = $&vcmi_mv"

* sweep 0.6 to 1.2 V
dc vx 0.6 1.2 0.01
let rin = 0.01 / abs(i(vsin))
let rfb = 0.01 / abs(i(vsfb))
let rrs = 0.01 / abs(i(vsrs))
let rtop = 0.01 / abs(i(vst))
let rp = 0.01 / abs(i(vsp))
let rn = 0.01 / abs(i(vsn))
meas dc ron_input_max_ohm max rin
meas dc ron_feedback_max_ohm max rfb
meas dc ron_reset_max_ohm max rrs
meas dc ron_top_ohm max rtop
meas dc ron_refp_ohm max rp
meas dc ron_refn_ohm max rn
.endc
.end
