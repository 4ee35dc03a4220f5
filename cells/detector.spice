* ==============================================================================
* detector.spice   Square-law test-mode detector on the drain node
* ==============================================================================

.subckt detector sense en vdet vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* Inverter of the kit's inv_1 size, it drives two gates
XMenp  enb    en     vdd    vdd  sg13_lv_pmos w=1.12u l=0.13u
XMenn  enb    en     vss    vss  sg13_lv_nmos w=0.74u l=0.13u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Under 10 mV of drop at the bias current
XMsw   feed   enb    vdd    vdd  sg13_lv_pmos w=6u l=0.13u
* About 15 uA into Mb, so Md sits near 0.1 V of overdrive at typical
XRb    feed   vb     vss  rppd w=0.5u l=110u
* Diode through its cascode, so Mb's drain follows vc rather than its gate
XMbc   vb     vc     nb     vss  sg13_lv_nmos w=8u l=0.5u ng=8
XMb    nb     vb     vss    vss  sg13_lv_nmos w=4u l=0.5u ng=8
* Weak long diode, so vc holds Md, Mb and Mr at 0.3 to 0.45 V of drain
XRc    feed   vc     vss  rppd w=0.5u l=150u
XMvc   vc     vc     vss    vss  sg13_lv_nmos w=0.5u l=8u
* Minimum size, it only pulls vc low when off, so no branch conducts
XMoff  vc     enb    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
* 300 fF keeps the tone that leaks through Rg off the replica gate
XCb    vb     vss    cap_cmim w=14u l=14u
* 100 fF quiets the cascode gates
XCbc   vc     vss    cap_cmim w=8.2u l=8.2u

* ------------------------------------------------------------------------------
* Square-law device
* ------------------------------------------------------------------------------

* 90 fF against the 30 fF of Md, Rg and the wire puts about 70 % of the tone
* on the gate. Bottom plate on sense, so its substrate capacitance stays
* off the gate.
XCc    gate   sense  cap_cmim w=7.75u l=7.75u
* 50 kohm is about 80 times the gate's reactance at f_trim
XRg    vb     gate   vss  rppd w=0.5u l=97u
* 4.5 um2 of gate sets the replica's mismatch and stays within the divider's
* gate leg. L of 0.5 um keeps the law square through the trim's amplitudes.
XMd    dd     gate   vss    vss  sg13_lv_nmos w=9u l=0.5u ng=18
* Mbc's copy, so Md's drain sits at Mb's
XMdc   drain  vc     dd     vss  sg13_lv_nmos w=18u l=0.5u ng=18
* 500 fF takes Md's fundamental before the cascode, so it does not reach raw
* through Mp2's gate-drain capacitance
XCd    dd     vss    cap_cmim w=18.3u l=18.3u

* ------------------------------------------------------------------------------
* Replica subtraction
* ------------------------------------------------------------------------------

* Twice Md's fingers, so its own mismatch adds little to Md's
XMr    rd     vb     vss    vss  sg13_lv_nmos w=18u l=0.5u ng=36
XMrc   copy   vc     rd     vss  sg13_lv_nmos w=36u l=0.5u ng=36
* Mq2 feeds 15/16 of Md's no-tone current into the mirror input, which sits
* at a fixed voltage, so the replica stays saturated however far raw swings
XMq1   copy   copy   vdd    vdd  sg13_lv_pmos w=89.6u l=1u ng=64
XMq2   drain  copy   vdd    vdd  sg13_lv_pmos w=42u l=1u ng=30
* Mirror of 11/3 sets the rise. L of 1 um holds the ratio within 10 % as raw
* rises, and Mp2's width keeps it saturated to 0.9 V at 1.08 V.
XMp1   drain  drain  vdd    vdd  sg13_lv_pmos w=36u l=1u ng=3
XMp2   raw    drain  vdd    vdd  sg13_lv_pmos w=132u l=1u ng=11

* ------------------------------------------------------------------------------
* Load and filter
* ------------------------------------------------------------------------------

* 18 kohm sets the rise, and with C1 and C2 the 20 ns pole. Silicided poly,
* because its +3100 ppm/K offsets most of the fall of Md's mobility with
* temperature.
XR1    raw    vss    vss  rsil w=0.5u l=133.6u b=9
* 250 fF takes the fundamental before R2
XC1    raw    vss    cap_cmim w=12.9u l=12.9u
* The 5 ns section. C2 is 700 fF, so the latch kickback stays near 30 mV and
* what is left of it at the next strobe does not depend on the decision.
XR2    raw    vdet   vss  rppd w=0.5u l=13.7u
XC2    vdet   vss    cap_cmim w=21.6u l=21.6u

* ------------------------------------------------------------------------------
* Estimated wire load
* ------------------------------------------------------------------------------

XW1    gate   vss    cparasitic c=3f
XW2    drain  vss    cparasitic c=5f
XW3    raw    vss    cparasitic c=5f
XW4    vdet   vss    cparasitic c=10f
XW5    copy   vss    cparasitic c=3f

.ends detector
