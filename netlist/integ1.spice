* first lossy integrator (V1), transfers on p1, damped by Rs, carries the calibration short
.subckt integ1 in i2 w3 out sum inn vcm
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ cal_short cal_shortb rst rstb pd ibias vdd vss
xota vcm inn out rst rstb pd ibias vdd vss ota
xcaps out sum right left_in left_v1 left_i2 w3 integ1_caps

* shared right plates, opened early
xright_sum right sum p1e p1eb vdd vss tgate
xright_vcm right vcm p2ev p2evb vdd vss tgate

* input, positive, with the calibration short
xin_signal in selected cal_shortb cal_short vdd vss tgate
xin_short vcm selected cal_short cal_shortb vdd vss tgate
xin_sample selected left_in p2 p2b vdd vss tgate
xin_vcm vcm left_in p1v p1vb vdd vss tgate

* damping by Rs, negative and delay-free
xdamp_out out left_v1 p1 p1b vdd vss tgate
xdamp_vcm vcm left_v1 p2v p2vb vdd vss tgate

* from I2, negative
xi2_sample i2 left_i2 p1 p1b vdd vss tgate
xi2_vcm vcm left_i2 p2v p2vb vdd vss tgate
.ends integ1
