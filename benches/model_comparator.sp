Model parameters of the comparator
* ==============================================================================
* model_comparator.sp   Latch noise estimate and offset
* ==============================================================================

@HEADER@

* Level near the peak reading of the detector
.param cm = 0.7

Vdd    vdd    0  {vdd}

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

* ------------------------------------------------------------------------------
* Noise in the integration phase, clock held high
* ------------------------------------------------------------------------------

* Noiseless 100 ohm holds both latch outputs near vdd, so the pair integrates
* through its cascodes, as in the comparator bench
Vnin   vdet_n 0 DC {cm} AC 1
Vnlev  lev_n  0 DC {cm}
Xnoise vdet_n lev_n high en cmp_n vdd 0 comparator
Rholdp vdd xnoise.outp 100 noisy=0
Rholdn vdd xnoise.outn 100 noisy=0

* ------------------------------------------------------------------------------
* Offset, vdet ramped through the level
* ------------------------------------------------------------------------------

* 0.2 mV a strobe from 2 mV below the level to 2 mV above it, both inputs
* through the detector's and the level's last filter section
Vramp  ramp_src 0 PWL(0 {cm-2.1m} 1025n {cm+2.1m})
Rramp  ramp_src vdet 7.1k
Cramp  vdet 0 700f
Vlev   lev_src 0 {cm}
Rlev   lev_src lev 7.1k
Clev   lev 0 700f
Xdut   vdet lev clk en cmp vdd 0 comparator
Xload  cmp_load cmp vdd 0 sg13g2_buf_1

.control
set noaskquit

* An estimate over 1 kHz to 10 GHz, far wider than the latch's window, so
* it errs high
noise v(xnoise.outp,xnoise.outn) Vnin dec 20 1k 10g
setplot noise2
let noise_v = inoise_total
echo "noise_v = $&noise_v"
destroy all

tran 10p 1050n 0 20p
let high = 0.5*v(vdd)[0]

* A failed meas keeps the last strobe's value, so every reading starts at
* -1 V, well below any node of the comparator
let strobe = 0
while strobe < 20
  let t_edge = 25n + strobe * 50n
  let t_decided = t_edge + 20n
  let decision = -1
  let at_vdet = -1
  let at_level = -1
  meas tran decision find v(cmp) at=$&t_decided
  meas tran at_vdet find v(vdet) at=$&t_edge
  meas tran at_level find v(lev) at=$&t_edge
  if decision lt -0.5 or at_vdet lt -0.5 or at_level lt -0.5
    echo "Error: no reading at strobe $&strobe"
    quit 1
  end
  let difference = at_vdet - at_level
  let beat = decision gt high
  echo "strobe $&strobe $&difference $&beat"
  let strobe = strobe + 1
end
.endc

.end
