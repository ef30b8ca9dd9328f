* kunra test-mode changes with the register acting, input common-mode 0.05 V
.param vcm=0.05
.include benches/modes_stimulus.inc
.include benches/modes_body.inc
.end
