// sugarmatch model parameters at tt, model_switch bench
.TS(2.5e-10),
.GAIN_RE(1.96),
.C3(0.0),  // not fitted by this bench, model default
.LOW_C3(0.0),  // not fitted by this bench, model default
.TO_LOW_S(5.5e-08),
.TO_HIGH_S(4.5e-08),
.SEED(1)
