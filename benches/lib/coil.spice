* ==============================================================================
* coil.spice   Off-core lumped coil with the board's Q
* ==============================================================================

* Series loss fixed at f_rf, so Q is q_coil there and falls in proportion
* to frequency below it (8.6 at f_trim for q_coil of 10)
.subckt coil a b l=1n
L1     a  mid  {l}
R1     mid  b  {2*3.14159265*f_rf*l/q_coil}
.ends coil
