VINTAR sine bench
* maximum step of 1/steps of the input period, from the convergence runs (make convergence)
.options method=gear reltol=1e-4
.param steps={fin > 1e6 ? 250 : 200}
.include benches/sine_body.inc
.end
