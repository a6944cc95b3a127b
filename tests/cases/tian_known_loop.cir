* A loop with a known gain, in the stab bench's node names: the amplifier (a VCCS into Ro||Co)
* drives vo; the network (Rf into Rin||Cin) hangs on fb and returns n_in to the VCCS.
* True loop gain: T = gm * (Ro || Co || (Rf + Zin)) * Zin / (Rf + Zin), Zin = Rin || Cin.
* Written here for tests/test_stab_method.py; the bench's .control block is appended to it.
.param gm=10m ro=10k rf=20k rin=5k co=1p cin=2p
.param av=1 ai=0
* the temperature of the operating-point hints, which the bench sets from the temperature option
.options temp=27
.param hint_t=27
G1 vo 0 n_in 0 {gm}
Ro vo 0 {ro}
Co vo 0 {co}
Vinj fb vo DC 0 AC {av}
Iinj 0 fb DC 0 AC {ai}
Rf fb n_in {rf}
Rin n_in 0 {rin}
Cin n_in 0 {cin}
