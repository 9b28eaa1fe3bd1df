VINTAR sine bench at half the maximum step, for the convergence runs
.param steps=400
.include benches/sine_body.inc
.end
