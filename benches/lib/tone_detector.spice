* ==============================================================================
* tone_detector.spice   Detector driven by a tone through the drain tank
* ==============================================================================

* The tone's frequency is f_trim and the tank's resistance r_ld, both from the
* including deck. The comparator's clock is low there, so it loads vdet with
* only its input capacitance, 12 fF at 0.3 to 1.0 V (AC run at typ). A
* capacitor takes its place because eight idle latches took three quarters of
* the run, and the law read the same within 2 uV (typ).
.subckt tone_detector en vdd amplitude=0
Vtone  source 0 SIN({vdd} {amplitude} {f_trim})
Rtank  source sense {r_ld}
Xdet   sense en vdet vdd 0 detector
Ccmp   vdet   0     12f
.ends tone_detector
