* ==============================================================================
* board.spice   Off-core coil values and test frequencies
* ==============================================================================

.param lg     = 14n
.param ls     = 0.5n
.param ld     = 8n
.param f_rf   = 2.45e9
.param f_trim = 2.2e9
.param level_trim = 0.6
.param bank_fused_b0 = 0
.param bank_fused_b1 = 0
.param bank_fused_b2 = 0
.param bank_fused_b3 = 1
