// sugarmatch model parameters at tt, model bench
.TS(2.5e-10),
.GAIN_RE(1.98),
.C3(-10.7),
.LOW_C3(0.0),  // not fitted by this bench, model default
.TO_LOW_S(0.0),  // not fitted by this bench, model default
.TO_HIGH_S(0.0),  // not fitted by this bench, model default
.SEED(1)
