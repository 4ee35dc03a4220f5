* ==============================================================================
* foslar.spice   Foslar macro, blocks and logic buffers
* ==============================================================================

.subckt foslar rf_in src ld rf_out iref bt0 bt1 bt2 bt3 bk0 bk1 bk2 bk3
+ test_en pd clk level cmp vdd vss

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

Xcore   rf_in gate src ld rf_out vbias vdd vss           lna_core
Xbank   gate src bank0 bank1 bank2 bank3 vdd vss          cap_bank
Xbias   iref trim0 trim1 trim2 trim3 pdown vbias vdd vss  bias_mirror

* ------------------------------------------------------------------------------
* Test mode
* ------------------------------------------------------------------------------

Xdet    ld enable vdet vdd vss                            detector
Xcmp    vdet level_f strobe enable decision vdd vss       comparator

* R2 of the detector, so both inputs of the latch see the same last section
XRlev   level level_f vss   rppd w=0.5u l=13.7u
* C2 plus vdet's 10 fF of detector wire, so the latch's edge spike stays common mode
XClev   level_f vss         cap_cmim w=21.75u l=21.75u

* ------------------------------------------------------------------------------
* Logic buffers
* ------------------------------------------------------------------------------

* Every logic line into an analog block is rebuffered inside the macro, so
* the switches and the latch see edges of a known drive
Xbufk0  bank0    bk0      vdd vss  sg13g2_buf_1
Xbufk1  bank1    bk1      vdd vss  sg13g2_buf_1
Xbufk2  bank2    bk2      vdd vss  sg13g2_buf_1
Xbufk3  bank3    bk3      vdd vss  sg13g2_buf_1
Xbuft0  trim0    bt0      vdd vss  sg13g2_buf_1
Xbuft1  trim1    bt1      vdd vss  sg13g2_buf_1
Xbuft2  trim2    bt2      vdd vss  sg13g2_buf_1
Xbuft3  trim3    bt3      vdd vss  sg13g2_buf_1
Xbufpd  pdown    pd       vdd vss  sg13g2_buf_1
* The detector and the comparator run only with test_en high and pd low
Xgaten  enable   pdown test_en vdd vss  sg13g2_nor2b_1
* Strobe stops with enable, so a clock left running in pd switches nothing
Xgatck  strobe   clk enable vdd vss  sg13g2_and2_2
Xbufcm  cmp      decision vdd vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XWgate  gate     vss  cparasitic c=4f
XWld    ld       vss  cparasitic c=6f
XWout   rf_out   vss  cparasitic c=6f
XWbias  vbias    vss  cparasitic c=3f
XWdet   vdet     vss  cparasitic c=3f
XWlev   level_f  vss  cparasitic c=3f
XWk0    bank0    vss  cparasitic c=2f
XWk1    bank1    vss  cparasitic c=2f
XWk2    bank2    vss  cparasitic c=2f
XWk3    bank3    vss  cparasitic c=2f
XWck    strobe   vss  cparasitic c=3f
XWen    enable   vss  cparasitic c=3f
XWpd    pdown    vss  cparasitic c=3f

.ends foslar
