VINTAR sine bench
* maximum step of 1/steps of the input period, from the convergence runs (make convergence)
* KLU solves these transients about a fifth faster than the default solver, with the same
* readings; the loop and waveform benches keep the default, since operating points failed there under KLU.
.options method=gear reltol=1e-4 klu
.param steps={fin > 1e6 ? 250 : 200}
.include benches/sine_body.inc
.end
