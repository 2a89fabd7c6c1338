* ----------------------------------------------------------------------------
* loop_gain.spice: behavioural CCII whose X gain is not 1
* ----------------------------------------------------------------------------
* X = VAG + gain (Y - VAG) behind a 1 MHz pole and 1 ohm, so X sits on Y at
* Vy = 0 while its small-signal gain is the parameter gain. The pole gives
* loop.sp a -3 dB point at 997.6 kHz, the 1 ohm a finite Rx for follow.sp.

.subckt ccii VDD VSS X Y Z VAG
Ein  in   VSS  Y    VSS  1
Rp   in   p    1k
Cp   p    VSS  159.155p
Eg   xg   xa   p    VAG  {gain}
Ea   xa   VSS  VAG  VSS  1
Rs   X    xg   1
Rz   Z    VSS  1e9
.ends ccii
