* ==============================================================================
* coil.spice   Off-core lumped coil with the board's Q
* ==============================================================================

* Series loss fixed at f_rf, so Q is q_coil there and rises below
.subckt coil a b l=1n
L1     a  mid  {l}
R1     mid  b  {2*3.14159265*f_rf*l/q_coil}
.ends coil
