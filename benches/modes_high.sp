* kunra test-mode changes with the register acting, input common-mode VDD-0.05 V
.param vcm={vdd-0.05}
.include benches/modes_stimulus.inc
.include benches/modes_body.inc
.end
