* coil: lumped on-chip inductor with Q = 5.4 at 2.4 GHz
.subckt coil a b l=1n
* The series resistor is the coil's loss and its thermal noise.
lcoil a m {l}
rloss m b {2*3.14159265*2.4e9*l/5.4}
.ends coil
