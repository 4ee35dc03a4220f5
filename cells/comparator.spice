* ==============================================================================
* comparator.spice   StrongARM latch with SR output latch
* ==============================================================================

.subckt comparator vdet level clk en cmp vdd vss

* ------------------------------------------------------------------------------
* Clock gating
* ------------------------------------------------------------------------------

* NAND of clk and en at unit size, it only drives the inverter below
XMgn1  clkn   clk    gmid   vss  sg13_lv_nmos w=1u l=0.13u
XMgn2  gmid   en     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMgp1  clkn   clk    vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMgp2  clkn   en     vdd    vdd  sg13_lv_pmos w=1u l=0.13u
* Twice unit size, it drives the tail and five precharge gates within 100 ps
XMcn   clkg   clkn   vss    vss  sg13_lv_nmos w=2u l=0.13u
XMcp   clkg   clkn   vdd    vdd  sg13_lv_pmos w=4u l=0.13u

* The copies' own driver, the size of the tail's
XMkn   clkk   clkn   vss    vss  sg13_lv_nmos w=2u l=0.13u
XMkp   clkk   clkn   vdd    vdd  sg13_lv_pmos w=4u l=0.13u

* Small inverter, enb only gates the output stage
XMen   enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMep   enb    en     vdd    vdd  sg13_lv_pmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* Half the pair's width, so the pair takes most of the headroom
XMt    tail   clkg   vss    vss  sg13_lv_nmos w=8u l=0.13u ng=2
* Wide pair for gm during integration, the noise sets it
XM1    dp     vdet   tail   vss  sg13_lv_nmos w=16u l=0.13u ng=8
XM2    dn     level  tail   vss  sg13_lv_nmos w=16u l=0.13u ng=8
* 4 um keeps dp and dn high enough for the pair to stay saturated while it
* integrates. At 2 um the estimate doubled at the slow and hot corner.
XM3    outn   outp   dp     vss  sg13_lv_nmos w=4u l=0.13u ng=2
XM4    outp   outn   dn     vss  sg13_lv_nmos w=4u l=0.13u ng=2
* Half of M3, regeneration is already fast against 10 ns
XM5    outn   outp   vdd    vdd  sg13_lv_pmos w=2u l=0.13u
XM6    outp   outn   vdd    vdd  sg13_lv_pmos w=2u l=0.13u

* Copies of the pair swung against it, so each input's gate charge never moves
XMk1   clkk   vdet   clkk   vss  sg13_lv_nmos w=16u l=0.13u ng=8
XMk2   clkk   level  clkk   vss  sg13_lv_nmos w=16u l=0.13u ng=8

* Precharge at unit size, 25 ns of low clock is ample
XMr1   outn   clkg   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMr2   outp   clkg   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMr3   dp     clkg   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMr4   dn     clkg   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
* Tail to vdd as well, so the pair's gate charge in precharge is the copies'
XMr5   tail   clkg   vdd    vdd  sg13_lv_pmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* Equal inverter loads on outp and outn, at minimum size. A gate of the latch
* itself loads them by its state and gives the comparator hysteresis of mV.
XMbn1  set    outn   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbp1  set    outn   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbn2  reset  outp   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbp2  reset  outp   vdd    vdd  sg13_lv_pmos w=1u l=0.13u

* NOR pair, q rises when set rises, so q is 1 for vdet above level.
* Stacked PMOS at four times the NMOS, so both edges are about even.
XMsn1  q      reset  vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMsn2  q      qb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMsp1  sq     reset  vdd    vdd  sg13_lv_pmos w=2u l=0.13u
XMsp2  q      qb     sq     vdd  sg13_lv_pmos w=2u l=0.13u

XMrn1  qb     set    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMrn2  qb     q      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMrp1  sqb    set    vdd    vdd  sg13_lv_pmos w=2u l=0.13u
XMrp2  qb     q      sqb    vdd  sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Output, low while disabled
* ------------------------------------------------------------------------------

* NOR of qb and enb, sized to drive a flip-flop input and its wire
XMon1  cmp    qb     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMon2  cmp    enb    vss    vss  sg13_lv_nmos w=1u l=0.13u
XMop1  cmp    qb     omid   vdd  sg13_lv_pmos w=2u l=0.13u
XMop2  omid   enb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire load
* ------------------------------------------------------------------------------

XW1    outp   vss    cparasitic c=2f
XW2    outn   vss    cparasitic c=2f
XW3    dp     vss    cparasitic c=1f
XW4    dn     vss    cparasitic c=1f
XW5    clkg   vss    cparasitic c=3f
XW7    clkk   vss    cparasitic c=3f
XW6    cmp    vss    cparasitic c=5f

.ends comparator
