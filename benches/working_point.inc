* Talbit bench working point and time step

* DC path for floating plates
* The boost capacitors and the interpolators' top plates have no DC path while their switches are open, so the
* operating point has no unique solution and ngspice falls back to a transient one with the clocks frozen. A
* shunt on every node makes it converge. At 1 Tohm one mismatch sample still fell back, because the dummy units'
* top plates were left almost undefined; 100 Gohm gives them a DC level and leaks 9 pA, under 1 uV on a 100 fF
* plate over a hold.
.options rshunt=1e11

* top plates near vcm
* Held while the working point is found and released when the transient starts, so the next stage's inputs do
* not start at ground. Over the corners vcm lies between 0.82 and 0.99 V, close enough for the plates to take
* their clocked values within the two conversions that the measurement skips.
.ic v(rap)=0.88 v(ran)=0.88 v(rbp)=0.88 v(rbn)=0.88

* truncation tolerance
* XSPICE devices would otherwise cut trtol to 1. At 25 the core deck at tt took 31 % less CPU time than at 7,
* and its residues moved by at most 7.5 uV.
.options trtol=25 xtrtol=25
