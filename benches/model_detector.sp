Model parameters of the detector
* ==============================================================================
* model_detector.sp   Detector law against amplitude, and its load on ld
* ==============================================================================

@HEADER@
.include benches/lib/board.spice

.csparam vsupply = {vdd}
.csparam f_trim  = {f_trim}

* Drain tank seen from the detector, Cout steps 50 ohm up to about 250 ohm
.param r_ld = 250

* ------------------------------------------------------------------------------
* Supplies and logic through kit buffers
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}

Ven    en_src 0  PULSE(0 {vdd} 1n 200p 200p 1 2)
Ren    en_src en_in 100
Xbufen en en_in vdd 0 sg13g2_buf_1
Von    on_src 0  {vdd}
Ron    on_src on_in 100
Xbufon en_on on_in vdd 0 sg13g2_buf_1
Voff   off_src 0 0
Roff   off_src off_in 100
Xbufof en_off off_in vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Swept amplitude, each detector with the comparator's input as load
* ------------------------------------------------------------------------------

.include benches/lib/tone_detector.spice

* Up to 200 mV, past the strongest code at fast_cold with the tone 3 dB high,
* because the model stops at an amplitude that this run did not reach
Xa0    en vdd tone_detector amplitude=0
Xa1    en vdd tone_detector amplitude=30m
Xa2    en vdd tone_detector amplitude=45m
Xa3    en vdd tone_detector amplitude=60m
Xa4    en vdd tone_detector amplitude=75m
Xa5    en vdd tone_detector amplitude=90m
Xa6    en vdd tone_detector amplitude=105m
Xa7    en vdd tone_detector amplitude=120m
Xa8    en vdd tone_detector amplitude=135m
Xa9    en vdd tone_detector amplitude=150m
Xa10   en vdd tone_detector amplitude=165m
Xa11   en vdd tone_detector amplitude=180m
Xa12   en vdd tone_detector amplitude=200m

* ------------------------------------------------------------------------------
* Load on ld, on and off
* ------------------------------------------------------------------------------

Vsense_on  sense_on  0 dc {vdd} ac 1
Xdet_on    sense_on  en_on  vdet_on  vdd 0 detector
Vsense_off sense_off 0 dc {vdd} ac 1
Xdet_off   sense_off en_off vdet_off vdd 0 detector

.control
set noaskquit

ac lin 1 $&f_trim $&f_trim
foreach state on off
  let y = -i(vsense_$state)
  let y_re = real(y)
  let y_im = imag(y)
  echo "load $state $&y_re $&y_im"
end
destroy all

* 400 ns, because the bias takes about 350 ns to start at the slow and cold
* corner; the amplitude is read at the sense pin, so the source does not matter
tran 5p 400n 0 20p

* A failed meas keeps the last point's value, so both readings start at -1.
* pp and avg read 0 rather than fail for a window past the end of the run,
* and an enabled detector never reads 0 V.
foreach point xa0 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8 xa9 xa10 xa11 xa12
  let swing = -1
  let reading = -1
  meas tran swing pp v({$point}.sense) from=350n to=400n
  meas tran reading avg v({$point}.vdet) from=350n to=400n
  if swing lt 0 or reading le 0
    echo "Error: no law reading at $point"
    quit 1
  end
  let amplitude = swing / 2
  echo "law $point $&amplitude $&reading"
end
.endc

.end
