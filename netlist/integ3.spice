* middle node (W3 = -V3), transfers on p1, coupled to V1 and V5
.subckt integ3 i2 i4 v1 v5 out sum inn vcm
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias vdd vss
xota vcm inn out rst rstb pd ibias vdd vss ota
xcaps out sum right left_i2 left_i4 v1 v5 integ3_caps

* shared right plates, opened early
xright_sum right sum p1e p1eb vdd vss tgate
xright_vcm right vcm p2ev p2evb vdd vss tgate

* from I2, negative
xi2_sample i2 left_i2 p1 p1b vdd vss tgate
xi2_vcm vcm left_i2 p2v p2vb vdd vss tgate

* from I4, positive
xi4_sample i4 left_i4 p2 p2b vdd vss tgate
xi4_vcm vcm left_i4 p1v p1vb vdd vss tgate
.ends integ3
