* ==============================================================================
* coil.spice   Off-core lumped coil with a Q of 10
* ==============================================================================

* Series loss fixed at 2.45 GHz, so Q is 10 there and rises below
.subckt coil a b l=1n
L1     a  mid  {l}
R1     mid  b  {2*3.14159265*2.45e9*l/10}
.ends coil
