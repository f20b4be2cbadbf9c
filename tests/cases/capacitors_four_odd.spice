* four odd groups, which no point-symmetric array centres
.subckt odd_caps out sum right left_a left_b
* cint 9 units
* ba 3 units
* bb 5 units
* bc 7 units
.ends odd_caps
