VINTAR sine bench
* maximum step of 1/steps of the input period, from the convergence runs (make convergence)
.param steps=200
.include benches/sine_body.inc
.end
