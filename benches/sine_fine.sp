VINTAR sine bench at half the maximum step, for the convergence runs
.options method=gear reltol=1e-4
.param steps={fin > 1e6 ? 500 : 400}
.include benches/sine_body.inc
.end
