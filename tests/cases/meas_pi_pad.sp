* -----------------------------------------------------------------------------
* meas_pi_pad.sp   matched 6.02 dB pi pad between nodes in and out
* -----------------------------------------------------------------------------

* 50 ohm match with a loss of 2 in voltage: shunt 150, series 37.5
Rshunt1  in   0    150
Rseries  in   out  37.5
Rshunt2  out  0    150
