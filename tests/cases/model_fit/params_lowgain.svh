// sugarmatch model parameters at tt, model_lowgain bench
.TS(2.5e-10),
.GAIN_RE(1.97),
.C3(0.0),  // not fitted by this bench, model default
.LOW_C3(-9.4),
.TO_LOW_S(0.0),  // not fitted by this bench, model default
.TO_HIGH_S(0.0),  // not fitted by this bench, model default
.SEED(1)
