* Test deck
.include $ROOT/tests/cases/stage_params/core.spice
.include $ROOT/tests/cases/stage_params/level.spice
vdd vdd 0 {vdd}
xdut vdd 0 stage
.end
