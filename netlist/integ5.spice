* last lossy integrator (V5 = OUT), transfers on p1, damped by RL
.subckt integ5 i4 w3 out sum inn vcm
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias vdd vss
xota vcm inn out rst rstb pd ibias vdd vss ota
xcaps out sum right left_i4 left_v5 w3 integ5_caps

* shared right plates, opened early
xright_sum right sum p1e p1eb vdd vss tgate
xright_vcm right vcm p2ev p2evb vdd vss tgate

* from I4, positive
xi4_sample i4 left_i4 p2 p2b vdd vss tgate
xi4_vcm vcm left_i4 p1v p1vb vdd vss tgate

* damping by RL, negative and delay-free
xdamp_out out left_v5 p1 p1b vdd vss tgate
xdamp_vcm vcm left_v5 p2v p2vb vdd vss tgate
.ends integ5
