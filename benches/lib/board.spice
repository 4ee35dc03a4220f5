* ==============================================================================
* board.spice   Off-core coils and tester settings
* ==============================================================================

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------

* Centred by size_lna.py on code 8 at typical, then trimmed for wire loads
.param lg            = 12.8n
.param ls            = 0.35n
.param ld            = 7.5n

* ------------------------------------------------------------------------------
* Frequencies and tester level
* ------------------------------------------------------------------------------

.param f_rf          = 2.45e9
.param f_trim        = 2.07e9
.param p_trim_dbm    = -33
.param level_trim    = 0.771

* ------------------------------------------------------------------------------
* Fused bank code of the whole-macro benches
* ------------------------------------------------------------------------------

.param bank_fused_b0 = 0
.param bank_fused_b1 = 0
.param bank_fused_b2 = 0
.param bank_fused_b3 = 1
