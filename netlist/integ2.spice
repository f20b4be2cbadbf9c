* inductor current I2, transfers on p2
.subckt integ2 v1 w3 out sum inn vcm
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias vdd vss
xota vcm inn out rst rstb pd ibias vdd vss ota
xcaps out sum right left_v1 left_w3 integ2_caps

* shared right plates, opened early
xright_sum right sum p2e p2eb vdd vss tgate
xright_vcm right vcm p1ev p1evb vdd vss tgate

* from V1, positive
xv1_sample v1 left_v1 p1 p1b vdd vss tgate
xv1_vcm vcm left_v1 p2v p2vb vdd vss tgate

* from W3, positive
xw3_sample w3 left_w3 p1 p1b vdd vss tgate
xw3_vcm vcm left_w3 p2v p2vb vdd vss tgate
.ends integ2
