VINTAR sine bench at half the maximum step, for the convergence runs
* KLU solves these transients about a fifth faster than the default solver, with the same
* readings; the loop and waveform benches keep the default, since operating points failed there under KLU.
.options method=gear reltol=1e-4 klu
.param steps={fin > 1e6 ? 500 : 400}
.include benches/sine_body.inc
.end
