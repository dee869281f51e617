* Behavioural oscillator and dividers: a phase integrator with the ring's tuning curve
* The loop bench writes the seven measured points into .param lines fit_v0..fit_v6 and fit_f0..fit_f6 (GHz),
* and the re-centering path's gain into slow_v0..slow_v4 and slow_g0..slow_g4 (factor on the curve).
.subckt vco_div vdd vss vctrl vslow div params: ratio=16
Bfreq freq vss V = pwl(v(vctrl), fit_v0, fit_f0, fit_v1, fit_f1, fit_v2, fit_f2, fit_v3, fit_f3,
+ fit_v4, fit_f4, fit_v5, fit_f5, fit_v6, fit_f6)
+ * pwl(v(vslow), slow_v0, slow_g0, slow_v1, slow_g1, slow_v2, slow_g2, slow_v3, slow_g3, slow_v4, slow_g4)
Rfreq freq vss 1meg

* Phase in divided cycles: v(freq) GHz over ratio, as amperes into 1 nF
Bphase vss phase I = v(freq)/ratio
Cphase phase vss 1n
Rphase phase vss 1e15

* Rising edge at each whole divided cycle
Bedge edge vss V = vdd/2*(1 + tanh(300*sin(6.283185307*v(phase))))
Rout edge div 200
.ends vco_div
