* behavioural stand-in for twg_rdff_1 whose balloon discharges while VDDV is
* down, so it loses a stored 1 and keeps a stored 0

* Q levels as fractions of VDDV, before and after a RESTORE, and leakage
* currents by stored value
.param standin_qhigh=1 standin_qlow=0 standin_rhigh=1 standin_rlow=0
.param standin_sleep_one=2p standin_sleep_zero=1p
.param standin_active_one=300p standin_active_zero=400p

.subckt twg_rdff_1 D CLK SAVE RESTORE Q VDDV VDD VSS

* inputs and supply as 0 or 1
Bup lup VSS V = v(VDDV,VSS) > 0.5 * v(VDD,VSS) ? 1 : 0
Bd ld VSS V = v(D,VSS) > 0.5 * v(VDD,VSS) ? 1 : 0
Bclk lclk VSS V = v(CLK,VSS) > 0.5 * v(VDD,VSS) ? 1 : 0
Bsave lsave VSS V = v(SAVE,VSS) > 0.5 * v(VDD,VSS) ? 1 : 0
Brestore lrestore VSS V = v(RESTORE,VSS) > 0.5 * v(VDD,VSS) ? 1 : 0

* master, slave and balloon
Bm VSS m I = 1m * (v(lup) * (1 - v(lclk)) * (v(ld) - v(m,VSS)) - (1 - v(lup)) * v(m,VSS))
Cm m VSS 1p
Rm m VSS 1T
Bs VSS s I = 1m * (v(lup) * v(lclk) * (v(m,VSS) - v(s,VSS)) + v(lup) * v(lrestore) * (v(b,VSS) - v(s,VSS)) - (1 - v(lup)) * v(s,VSS))
Cs s VSS 1p
Rs s VSS 1T
Bb VSS b I = 1m * (v(lsave) * (v(s,VSS) - v(b,VSS)) - (1 - v(lup)) * v(b,VSS))
Cb b VSS 1p
Rb b VSS 1T

* Q, at its own levels from a RESTORE to the next clock edge
Br VSS r I = 1m * (v(lrestore) * (1 - v(r,VSS)) - v(lclk) * v(r,VSS))
Cr r VSS 1p
Rr r VSS 1T
Bq Q VSS V = v(VDDV,VSS) * (v(r,VSS) > 0.5 ? (v(s,VSS) > 0.5 ? standin_rhigh : standin_rlow) : (v(s,VSS) > 0.5 ? standin_qhigh : standin_qlow))

* leakage by state
Bsleep VDD VSS I = v(b,VSS) > 0.5 ? standin_sleep_one : standin_sleep_zero
Bactive VDDV VSS I = v(s,VSS) > 0.5 ? standin_active_one : standin_active_zero
.ends twg_rdff_1
