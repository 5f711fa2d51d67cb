# Tank coil alone

Made by make coil (benches/coil_ac.sp, .ac at 24 GHz). gain is the open-circuit differential voltage at the gate ends over that at the drain taps, lhalf_ph the inductance of each half seen from the gate ends (pH), and q the differential Q there.

    gain = 1.448564e+00
    lhalf_ph = 2.191430e+02
    q = 1.174470e+01
