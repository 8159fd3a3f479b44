.TS(2.5e-10),
.GAIN_RE(nan),
.SEED(1)
