* Half-unit capacitance
vdd vdd 0 {vdd}

* drive the top plate at 1 MHz, bottom plate at ground
vtop top 0 dc 0.75 ac 1
xcu top 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1

.control
ac lin 1 1meg 1meg
let half_unit_ff = 1e15 * abs(i(vtop)) / (2 * pi * 1e6)
echo "half_unit_ff = $&half_unit_ff"
.endc
.end
