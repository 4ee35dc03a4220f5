* ==============================================================================
* board.spice   Off-core coils and tester settings
* ==============================================================================

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------

* Centred on code 7 at typical by a sweep of the extracted macro over the
* coil cases, for the best match and the most even tracking in the f_trim window
.param lg            = 11.1n
.param ls            = 0.33n
.param ld            = 7.5n
.param q_coil        = 10

* Tolerance cases of the trim: Lg off nominal, and one Q for all three coils
.param lg_tolerance  = 0.05
.param q_coil_low    = 8
.param q_coil_high   = 12

* Pad and ESD capacitance that the SoC puts at rf_in, none by default
.param c_pad         = 0

* ------------------------------------------------------------------------------
* Frequencies and tester level
* ------------------------------------------------------------------------------

.param f_rf          = 2.45e9
.param f_trim        = 2.11e9
.param p_trim_dbm    = -33
* Halfway between the third and fourth highest readings (held-code reference
* runs of the trim deck, typ, extracted core, 15 ps with pre-warped tones),
* code 8 at 0.550035 V and code 5 at 0.546438 V
.param level_trim    = 0.54824

* ------------------------------------------------------------------------------
* Fused bank code of the whole-macro benches
* ------------------------------------------------------------------------------

* The code that most of the 24 seeded draws of the production search kept
* at each corner, in the last CI run of the model bench (model, from
* extracted blocks). These are kept codes, and each is within one step of
* the best code of that run's S11 sweep (7, 6, 6 and 8, in the order below).
.param bank_code_typ       = 7
.param bank_code_slow_hot  = 6
.param bank_code_slow_cold = 6
.param bank_code_fast_cold = 8
