* ==============================================================================
* board.spice   Off-core coils and tester settings
* ==============================================================================

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------

* Centred by size_lna.py on code 8 at typical, then trimmed for wire loads
.param lg            = 11.8n
.param ls            = 0.35n
.param ld            = 7.5n
.param q_coil        = 10

* Tolerance cases of the trim: Lg off nominal, and one Q for all three coils
.param lg_tolerance  = 0.05
.param q_coil_low    = 8
.param q_coil_high   = 12

* ------------------------------------------------------------------------------
* Frequencies and tester level
* ------------------------------------------------------------------------------

.param f_rf          = 2.45e9
.param f_trim        = 2.01e9
.param p_trim_dbm    = -33
* Level found at typical from the trim deck's own readings, between the
* third and fourth highest. The third and fourth read 0.7082 and 0.7069 V.
.param level_trim    = 0.7075

* ------------------------------------------------------------------------------
* Fused bank code of the whole-macro benches
* ------------------------------------------------------------------------------

* Code 7, the code that the trim keeps at typical
.param bank_fused_b0 = 1
.param bank_fused_b1 = 1
.param bank_fused_b2 = 1
.param bank_fused_b3 = 0
