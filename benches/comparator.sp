Comparator noise, decision time and off current
* ==============================================================================
* comparator.sp   Latch noise estimate, decision time and off current
* ==============================================================================

* Level near the peak reading of the detector
.param cm        = 0.75
.param overdrive = 1m

Vdd    vdd    0  {vdd}
Vddoff vddoff 0  {vdd}

* ------------------------------------------------------------------------------
* Logic through kit buffers
* ------------------------------------------------------------------------------

Vclk   clk_src 0 PULSE(0 {vdd} 25n 200p 200p 24.8n 50n)
Rclk   clk_src clk_in 100
Xbufck clk clk_in vdd 0 sg13g2_buf_1

Vhigh  high_src 0 {vdd}
Rhigh  high_src high_in 100
Xbufhi high high_in vdd 0 sg13g2_buf_1

Ven    en_src 0 {vdd}
Ren    en_src en_in 100
Xbufen en en_in vdd 0 sg13g2_buf_1

Voffen off_src 0 0
Roffen off_src off_in 100
Xbufof en_off off_in vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Noise in the integration phase, clock held high
* ------------------------------------------------------------------------------

* Noiseless 100 ohm holds both latch outputs near vdd, so the pair integrates
* through M3 and M4 as cascodes. The balanced point of the full latch puts the
* pair in triode and is no model of the phase that sets the noise.
Vnin   vdet_n 0 DC {cm} AC 1
Vnlev  lev_n  0 DC {cm}
Xnoise vdet_n lev_n high en cmp_n vdd 0 comparator
Rholdp vdd xnoise.outp 100 noisy=0
Rholdn vdd xnoise.outn 100 noisy=0

* ------------------------------------------------------------------------------
* Decision, both inputs through 1 kohm
* ------------------------------------------------------------------------------

* Overdrive of 1 mV flips in the precharge phases at 100 ns and 200 ns.
* Decision time runs from the clk edge to cmp past 10 % or 90 % of vdd.
Vdet   det_src 0 PWL(0 {cm+overdrive} 100n {cm+overdrive} 100.5n {cm-overdrive} 200n {cm-overdrive} 200.5n {cm+overdrive})
Rdet   det_src vdet 1k
Vlev   lev_src 0 {cm}
Rlev   lev_src lev 1k
Xdut   vdet lev clk en cmp vdd 0 comparator
Xload  cmp_load cmp vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Kickback into the detector output network
* ------------------------------------------------------------------------------

* One copy always decides 1 and one always 0, so the difference of what is
* left at the next strobe is the part of the kickback that follows the decision.
* Each copy has its own level source, so no kickback is shared. The level
* passes 1 kohm of tester and the macro's 7.1 kohm and 700 fF, so what is left
* on vdet against the level is the offset that the kickback gives.
Vkhi   khi_src 0 {cm+5m}
Rkhi1  khi_src khi_raw 17.95k
Ckhi1  khi_raw 0 250f
Rkhi2  khi_raw khi 7.1k
Ckhi2  khi 0 700f
Vkhl   khl_src 0 {cm}
Rkhl   khl_src khl_pin 1k
Rkhl2  khl_pin khl 7.1k
Ckhl2  khl 0 700f
Xkhi   khi khl clk en cmp_khi vdd 0 comparator

Vklo   klo_src 0 {cm-5m}
Rklo1  klo_src klo_raw 17.95k
Cklo1  klo_raw 0 250f
Rklo2  klo_raw klo 7.1k
Cklo2  klo 0 700f
Vkll   kll_src 0 {cm}
Rkll   kll_src kll_pin 1k
Rkll2  kll_pin kll 7.1k
Ckll2  kll 0 700f
Xklo   klo kll clk en cmp_klo vdd 0 comparator

* Disabled, clock running
Voref  oref_src 0 {cm}
Rodet  oref_src det_off 1k
Rolev  oref_src lev_off 1k
Xoff   det_off lev_off clk en_off cmp_off vddoff 0 comparator

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
* An estimate. The band from 1 kHz to 10 GHz is far wider than the
* integration window of the latch, so the figure errs high.
noise v(xnoise.outp,xnoise.outn) Vnin dec 20 1k 10g
setplot noise2
let noise_uv = 1e6*inoise_total
echo "noise_uv = $&noise_uv"

tran 10p 260n 0 20p
let mid = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
* Each output edge is looked for from its clock edge on, because the latch's
* state at the operating point decides whether cmp rises at the first strobe
meas tran t_edge_fall when v(clk)=$&mid rise=3
meas tran t_cmp_fall when v(cmp)=$&low fall=1 from=t_edge_fall
meas tran t_edge_rise when v(clk)=$&mid rise=5
meas tran t_cmp_rise when v(cmp)=$&high rise=1 from=t_edge_rise
meas tran cmp_1 find v(cmp) at=45n
meas tran cmp_2 find v(cmp) at=145n
meas tran cmp_3 find v(cmp) at=245n
meas tran kick_min min v(khi) from=150n to=200n
meas tran kick_max max v(khi) from=150n to=200n
meas tran khi_end find v(khi) at=174.9n
meas tran klo_end find v(klo) at=174.9n
meas tran khl_end find v(khl) at=174.9n
meas tran kll_end find v(kll) at=174.9n
meas tran i_off avg i(Vddoff) from=20n to=260n
let fall_ns = 1e9*(t_cmp_fall-t_edge_fall)
let rise_ns = 1e9*(t_cmp_rise-t_edge_rise)
let decision_ns = max(fall_ns,rise_ns)
let polarity_ok = (cmp_1 gt high) * (cmp_2 lt low) * (cmp_3 gt high)
let kick_mv = 1000*(kick_max-kick_min)
let kick_end_mv = 1000*(khi_end-v(khi_src)[0])
let kick_hyst_mv = 1000*((khi_end-v(khi_src)[0])-(klo_end-v(klo_src)[0]))
let kick_diff_hi = (khi_end-v(khi_src)[0])-(khl_end-v(khl_src)[0])
let kick_diff_lo = (klo_end-v(klo_src)[0])-(kll_end-v(kll_src)[0])
let kick_offset_mv = 1000*max(abs(kick_diff_hi),abs(kick_diff_lo))
let off_ua = -1e6*i_off
echo "decision_ns = $&decision_ns"
echo "polarity_ok = $&polarity_ok"
echo "kick_mv = $&kick_mv"
echo "kick_end_mv = $&kick_end_mv"
echo "kick_hyst_mv = $&kick_hyst_mv"
echo "kick_offset_mv = $&kick_offset_mv"
echo "off_ua = $&off_ua"
.endc

.end
