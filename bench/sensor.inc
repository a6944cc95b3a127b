* BAMPS sensor and charge

.subckt bamps_sensor in vss PARAMS: il=10n cdet=5p
cdet in vss {cdet}                              ; detector capacitance
* The leakage falls to zero as in nears 0 V, as a sensor's does when its bias collapses.
* An ideal sink let the operating point settle on a false solution with in below ground.
bleak in vss i={il}*tanh(v(in)/0.05)            ; leakage drawn out of in (silent in .noise)
en nm vss in vss 1                              ; holds nm at v(in): Rn carries no current
rn in nm rshot r={2*1.380649e-23*300.15/(1.602176634e-19*max(il,1e-18))} ; 4kT/Rn = 2q*il at any T
.model rshot r tnom=27 tc1={1/300.15}           ; Rn proportional to T (K): tc1 = 1/300.15 K at tnom
.ends bamps_sensor

.subckt bamps_charge in vss PARAMS: qe=4 tq=100n
iq in vss pulse(0 {qe*0.5e-6} {tq-1.25n} 0.5n 0.5n 1.5n 1) ; q fC in 2 ns: q*1e-15/2e-9 A, middle at tq
.ends bamps_charge
