// sugarmatch model parameters for the model tests
// typical values typed by hand, not fitted from the transistors
.TS(2.5e-10),
.GAIN_RE(4.9), .GAIN_IM(-3.45),
.CENTRE_HZ(1.0e7), .HALF_BW_HZ(2.5e8),
.OFF_RE(0.0085), .OFF_IM(-0.0052),
.NOISE_V2HZ(5.5e-19),
.C3(-14.0),
.ENABLE_DELAY_S(6.0e-7),
.IDD_ON_MA(4.9), .IDD_OFF_MA(0.001),
.SEED(1)
