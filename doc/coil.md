# Tank coil

Made by make coil (benches/coil_ac.sp, .ac at 24 GHz) from the coil model, which holds the winding and the core's estimated pin leads. gain is the open-circuit differential voltage at the winding's gate ends over that at its drain taps, gain_pins the same ratio at the core's pins with the leads, lhalf_ph the inductance of each half seen from the gate-end pins (pH), and q the differential Q there.

    gain = 1.992419e+00
    gain_pins = 1.073355e+00
    lhalf_ph = 1.672015e+02
    q = 1.528223e+01
