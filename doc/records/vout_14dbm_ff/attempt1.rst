Delivered current at ff 70 C, attempt 1: width and stage count
==============================================================

The pump was sized by the minimum-available-power method of the rectifier thesis ("Modelling
and Design of Multistage Rectifiers for Ultra-Low Operating Voltage", chapter 3) with Shockley
fits of the native diode at each corner (``make sizing``, Pump and match sizing, Stage count and
width). At ff 70 C the narrowest device the kit allows (W 0.42 um, L 0.5 um) needs 1 dB less
power than 0.84 um, and the needed power falls with N up to the specification's 16 stages
(-11.22 dBm at N 6 to -12.07 dBm at N 16). N 16 and W 0.42 um were built. The method's own
optimum width at ff is about 0.15 um, below the kit's minimum, and would gain 1.0 dB. First
transistor result at ff (82 nH, centre code, ideal ladder start, raw ngspice run): 0.47 uA
against 1.0 uA.
