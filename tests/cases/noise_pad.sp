noise pad case
* ==============================================================================
* noise_pad.sp   Matched 3 dB pad at 85 C for the NF measurement
* ==============================================================================

.temp 85

Vin    source 0      dc 0 ac 1
Rsource source port1 50

* T pad of 3.01 dB between 50 ohm ports
Rseries1 port1  mid    8.5786
Rshunt   mid    0      141.42
Rseries2 mid    rf_out 8.5786

Rload  rf_out 0      50

Btemp  tcorner 0     v=temper

* Same source temperature hold and output file as the noise bench
.control
set wr_singlescale
set wr_vecnames
op
setplot const
let tcorner = op1.tcorner
alter rsource dtemp = 16.85 - tcorner
noise v(rf_out) vin lin 1 2.45g 2.45g 1
setplot noise1
wrdata noise_pad.txt onoise_spectrum inoise_spectrum onoise_rsource onoise_rload
.endc

.end
