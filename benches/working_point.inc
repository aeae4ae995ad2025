* Talbit bench working point, time step and solver

* DC path for floating plates
* The boost capacitors and the interpolators' top plates have no DC path while their switches are open, so the
* operating point has no unique solution and ngspice falls back to a transient one with the clocks frozen. A
* 1 Tohm shunt on every node (2 s with a 2 pF plate) makes it converge and changes nothing in the transient.
* A 100 Gohm shunt put the stage's working point at ss_cold into a state that drew 1.6 mA more and held the 3:1
* comparator high.
.options rshunt=1e12

* top plates near vcm
* Held while the working point is found and released when the transient starts, so the next stage's inputs do
* not start at ground. Over the corners vcm lies between 0.82 and 0.99 V. At ss_cold, where it is 0.945 V, the
* first counted level was still about 3 mV off after two conversions.
* Six conversions come before the first counted level. With three, vcm in the stage at tt still stood 1.7 mV above
* its clocked level and fell by 0.5 mV a conversion, and the first level carried the largest error of the 32.
.ic v(rap)=0.88 v(ran)=0.88 v(rbp)=0.88 v(rbn)=0.88

* truncation tolerance
* XSPICE devices would otherwise cut trtol to 1. At 25 the core deck at tt took 31 % less CPU time than at 7,
* and its residues moved by at most 7.5 uV.
.options trtol=25 xtrtol=25

* sparse solver
* KLU took 17 % less CPU time than the default solver in the stage deck at tt with the extracted core, with the
* same figures to the last printed digit. It is kept out of the noise deck, where it breaks .noise.
.options klu
