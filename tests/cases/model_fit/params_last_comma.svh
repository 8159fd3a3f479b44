.TS(2.5e-10),
.SEED(1),
