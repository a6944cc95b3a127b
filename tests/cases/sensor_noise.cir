* The bench sensor's input noise current density against 2*q*il, and its DC leakage.
* A noiseless 1 MOhm load to 1 V holds in near 1 V (where the leakage is il in full); the
* noise voltage at in over |Z|^2 gives the current density. Written here for
* tests/test_sensor.py, which appends a .control block for each il and temperature.
.include SENSOR_INC
.param il=10n
xs in 0 bamps_sensor il={il}
rl in bias 1meg noisy=0
vbias bias 0 dc 1 ac 1
