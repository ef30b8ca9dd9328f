* kunra every test-mode code change with the register acting, input common-mode VDD/2
.param vcm={vdd/2}
.include benches/matrix_stimulus.inc
.include benches/modes_body.inc
.end
