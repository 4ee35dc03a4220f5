Detector at f_trim with the peak code and its neighbours, and its law over the trim
* ==============================================================================
* detector.sp   Detector rise, step, ripple and law at f_trim
* ==============================================================================

* ------------------------------------------------------------------------------
* Tone
* ------------------------------------------------------------------------------

.include benches/lib/board.spice

* -30 dBm at the input and 15 dB of gain give 56 mV at rf_out, twice that at ld
.param v_peak = 112m
.param v_near = {v_peak*sqrt(0.985)}
.param v_far  = {v_peak*sqrt(0.95)}
* Drain tank seen from the detector, Cout steps 50 ohm up to about 250 ohm
.param r_ld   = 250
.param level  = 0.6

* Amplitudes on ld over the production search with the tone 3 dB either side of
* p_trim_dbm: the weakest code at slow_hot 3 dB low and the strongest at
* fast_cold 3 dB high (model bench). a_over is that strongest code 6 dB high.
.param a_weak   = 49.5m
.param a_strong = 170m
.param a_over   = 240m
.param a_ratio  = {(a_strong/a_weak)**(1/6)}
.csparam f_trim = {f_trim}

* ------------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vddoff vddoff 0  {vdd}

Ven    en_src 0  PULSE(0 {vdd} 1n 200p 200p 1 2)
Ren    en_src en_in 100
Xbufen en en_in vdd 0 sg13g2_buf_1
Voffen off_src 0 0
Roffen off_src off_in 100
Xbufof en_off off_in vdd 0 sg13g2_buf_1
Vclk   clk_src 0 0
Rclk   clk_src clk_in 100
Xbufck clk clk_in vdd 0 sg13g2_buf_1
Vlev   lev_src 0 {level}
Rlev   lev_src lev 1k

* ------------------------------------------------------------------------------
* Detectors at the peak, 1.5 % and 5 % below it in power, and with no tone
* ------------------------------------------------------------------------------

Vpeak  src_peak 0 SIN({vdd} {v_peak} {f_trim})
Rpeak  src_peak ld_peak {r_ld}
Xpeak  ld_peak en vdet_peak vdd 0 detector

Vnear  src_near 0 SIN({vdd} {v_near} {f_trim})
Rnear  src_near ld_near {r_ld}
Xnear  ld_near en vdet_near vdd 0 detector

Vfar   src_far 0 SIN({vdd} {v_far} {f_trim})
Rfar   src_far ld_far {r_ld}
Xfar   ld_far en vdet_far vdd 0 detector

Vnone  src_none 0 {vdd}
Rnone  src_none ld_none {r_ld}
Xnone  ld_none en vdet_none vdd 0 detector

* Disabled, with the peak tone on its input
Roff   src_peak ld_off {r_ld}
Xoff   ld_off en_off vdet_off vddoff 0 detector

* ------------------------------------------------------------------------------
* Comparator loads, clock held low
* ------------------------------------------------------------------------------

Xcpeak vdet_peak lev clk en cmp_peak vdd 0 comparator
Xcnear vdet_near lev clk en cmp_near vdd 0 comparator
Xcfar  vdet_far  lev clk en cmp_far  vdd 0 comparator
Xcnone vdet_none lev clk en cmp_none vdd 0 comparator
Xcoff  vdet_off  lev clk en_off cmp_off vdd 0 comparator

* ------------------------------------------------------------------------------
* Law over the trim's amplitudes, in seven equal steps of dB
* ------------------------------------------------------------------------------

.include benches/lib/tone_detector.spice

Xlaw0  en vdd tone_detector amplitude={a_weak}
Xlaw1  en vdd tone_detector amplitude={a_weak*a_ratio}
Xlaw2  en vdd tone_detector amplitude={a_weak*a_ratio**2}
Xlaw3  en vdd tone_detector amplitude={a_weak*a_ratio**3}
Xlaw4  en vdd tone_detector amplitude={a_weak*a_ratio**4}
Xlaw5  en vdd tone_detector amplitude={a_weak*a_ratio**5}
Xlaw6  en vdd tone_detector amplitude={a_strong}
Xover  en vdd tone_detector amplitude={a_over}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set noaskquit

* 400 ns, because the bias takes about 350 ns to start at the slow and cold
* corner. Steps of 20 ps give 25 points a period of the tone at f_trim. The
* source is a plain resistor, so the integration's small frequency error
* does not move the readings.
tran 5p 400n 0 20p

meas tran v_peak_v  avg v(vdet_peak) from=350n to=400n
meas tran v_near_v  avg v(vdet_near) from=350n to=400n
meas tran v_far_v   avg v(vdet_far)  from=350n to=400n
meas tran v_none_v  avg v(vdet_none) from=350n to=400n
meas tran sense_pp  pp  v(ld_peak)   from=350n to=400n
let rise_mv  = 1000 * (v_peak_v - v_none_v)
let step_mv  = 1000 * (v_peak_v - v_near_v)
let step5_mv = 1000 * (v_peak_v - v_far_v)
* Four periods at the end, so what is left of the settling stays out of it
let ripple_from = 400n - 4 / $&f_trim
meas tran ripple_v  pp  v(vdet_peak) from=$&ripple_from to=400n
let ripple_mv = 1000 * ripple_v
meas tran i_off     avg i(Vddoff)    from=350n to=400n
let off_ua = -1e6 * i_off

* Least-squares slope of log(rise) against log(amplitude). A failed meas keeps
* the last value, so each reading starts at -1 and a rise of zero or less stops
* the run.
let x = vector(7)
let y = vector(7)
let index = 0
foreach point xlaw0 xlaw1 xlaw2 xlaw3 xlaw4 xlaw5 xlaw6
  let swing = -1
  let reading = -1
  meas tran swing pp v({$point}.sense) from=350n to=400n
  meas tran reading avg v({$point}.vdet) from=350n to=400n
  let rise = reading - v_none_v
  if swing le 0 or rise le 0
    echo "Error: no law reading at $point"
    quit 1
  end
  let x[index] = ln(swing / 2)
  let y[index] = ln(rise)
  echo "law $point $&swing $&reading"
  let index = index + 1
end
let dx = x - mean(x)
let exponent = mean(dx * (y - mean(y))) / mean(dx * dx)

* The strongest amplitude 6 dB high, against the strongest: a square law rises
* by four and the exponent over the step stays near 2 while nothing clips
let over_swing = -1
let over_reading = -1
meas tran over_swing pp v(xover.sense) from=350n to=400n
meas tran over_reading avg v(xover.vdet) from=350n to=400n
meas tran strong_swing pp v(xlaw6.sense) from=350n to=400n
meas tran strong_reading avg v(xlaw6.vdet) from=350n to=400n
let over_exponent = ln((over_reading - v_none_v) / (strong_reading - v_none_v)) / ln(over_swing / strong_swing)
let over_v = over_reading

echo rise_mv = $&rise_mv
echo step_mv = $&step_mv
echo step5_mv = $&step5_mv
echo ripple_mv = $&ripple_mv
echo off_ua = $&off_ua
echo exponent = $&exponent
echo over_v = $&over_v
echo over_exponent = $&over_exponent

.endc
.end
