* Ideal stand-in of the memcap cell for the reset bench (hand-written)
*
* IN is a 10 pF capacitor to GND. V_BF0 is 0.1 V and V_C2 sits 2 mV above
* it with a 1 MHz sine of 0.3 mV amplitude, so that the quiet window holds
* two whole cycles: ripple 0.6 mV peak to peak, offset 2 mV. The pins IBIAS,
* VBS and RESET are loaded by 100 kOhm to GND.
.subckt memcap IN VBS IBIAS RESET GND VDD VSS
cm IN GND 10p
vb VB0 GND dc 0.1
vc C2 VB0 dc 2m sin(2m 0.3m 1meg)
rb IBIAS GND 100k
rv VBS GND 100k
rr RESET GND 100k
.ends memcap
