* bamps_sensor and bamps_charge: the detector that every BAMPS bench puts on the
* channel's input. Bench parts, not IP: the ideal elements here model the sensor.
*
* bamps_sensor in vss PARAMS: il=10n cdet=5p
*   cdet  detector capacitance from in to vss.
*   il    leakage current DRAWN FROM in (it flows out of the channel's input into the
*         sensor), the same sign as the electron signal. il >= 0. It is il for in above
*         ~0.15 V and falls to zero as in nears 0 V, as a sensor's leakage does when its
*         bias collapses; an ideal sink would let the operating point settle on a false
*         solution with in below ground (doc/failures.md).
*   Its shot noise 2*q*il is present in .noise: an ideal current source is silent there,
*   so a resistor Rn stands beside it whose thermal noise current 4kT/Rn equals 2q*il.
*   Rn = 2kT/(q*il) must follow the temperature: tc1 = 1/300.15 K with tnom = 27 C makes
*   Rn proportional to the absolute temperature T, so 4kT/Rn = 2q*il at every
*   temperature (checked at 27 C and 85 C by the scratch test deck sensor_noise.sp).
*   Rn hangs from in to a node that a unity VCVS holds at v(in): it carries no DC
*   current and loads in with no conductance, so only its noise current reaches in.
*
* bamps_charge in vss PARAMS: qe=4 tq=100n
*   q     signal charge in fC; q > 0 is the electron sign (charge drawn out of in, as the
*         sensor collects electrons); q < 0 pushes charge into in.
*   tq    the middle of the current pulse, the charge's arrival time (tpeak counts from it).
*   The pulse is a trapezoid, 0.5 ns edges and 1.5 ns top (2 ns at half height); its
*   area is q: amplitude q*1e-15/2e-9 A.
*   A bench that changes q or tq with alterparam must pass them as top-level .params,
*   e.g. xq in 0 bamps_charge q={qin} tq={tq}, since alterparam needs a .param.

.subckt bamps_sensor in vss PARAMS: il=10n cdet=5p
cdet in vss {cdet}                              ; detector capacitance
bleak in vss i={il}*tanh(v(in)/0.05)            ; leakage drawn out of in (silent in .noise)
en nm vss in vss 1                              ; holds nm at v(in): Rn carries no current
rn in nm rshot r={2*1.380649e-23*300.15/(1.602176634e-19*max(il,1e-18))} ; 4kT/Rn = 2q*il at any T
.model rshot r tnom=27 tc1={1/300.15}           ; Rn proportional to T (K): tc1 = 1/300.15 K at tnom
.ends bamps_sensor

.subckt bamps_charge in vss PARAMS: qe=4 tq=100n
iq in vss pulse(0 {qe*0.5e-6} {tq-1.25n} 0.5n 0.5n 1.5n 1) ; q fC in 2 ns: q*1e-15/2e-9 A, middle at tq
.ends bamps_charge
