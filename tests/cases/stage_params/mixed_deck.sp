* Test deck with a mixed include
.include $ROOT/tests/cases/stage_params/mixed.spice
.end
