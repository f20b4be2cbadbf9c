* inductor current I4, transfers on p2
.subckt integ4 w3 v5 out sum inn vcm
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias vdd vss
xota vcm inn out rst rstb pd ibias vdd vss ota
xcaps out sum right left_w3 left_v5 integ4_caps

* shared right plates, opened early
xright_sum right sum p2e p2eb vdd vss tgate
xright_vcm right vcm p1ev p1evb vdd vss tgate

* from W3, negative
xw3_sample w3 left_w3 p2 p2b vdd vss tgate
xw3_vcm vcm left_w3 p1v p1vb vdd vss tgate

* from V5, negative
xv5_sample v5 left_v5 p2 p2b vdd vss tgate
xv5_vcm vcm left_v5 p1v p1vb vdd vss tgate
.ends integ4
