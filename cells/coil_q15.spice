* Lumped interstage coil, Q of 15 at 32 GHz

* The series resistor is the coil's loss model, not a circuit resistor, so it is
* written as an ideal element: 2 pi 32 GHz L / 15.
.subckt coil_q15 a b l=200p
Lcoil a loss {l}
Rloss loss b {2*3.141592653589793*32e9*l/15}
.ends coil_q15
