mazelin OTA loop gain of each integrator inside the core, with the phases held
.include netlist/mazelin_core.spice

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* IN at mid-rail through 1 kOhm
vinput source 0 {vdd/2}

* The core without its clock generator, phases held, trim code 16, no short, comparator off.
* Each loop is broken between its summing node and its OTA's input by a series voltage source
* and a shunt current source. The 1 GOhm from each output to its summing node sets only the
* operating point, since no branch of capacitors carries DC.
.subckt held_core source p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ vdd high low
rsource source in 1k
xbias low ibias1 ibias2 ibias3 ibias4 ibias5 ibias_vcm ibias_comp bias_ok vdd 0 bias
xladder in out vcm low low low low low low high low low comp_out
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias_vcm ibias_comp
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb low high low high
+ sum1 inn1 sum2 inn2 sum3 inn3 sum4 inn4 sum5 inn5 v1 i2 w3 i4 vdd 0 mazelin_ladder
cout out 0 5p
cvcm vcm 0 5p

vinjection1 inn1 sum1 dc 0 ac 0
iinjection1 0 inn1 dc 0 ac 0
rdc1 v1 sum1 1g
vinjection2 inn2 sum2 dc 0 ac 0
iinjection2 0 inn2 dc 0 ac 0
rdc2 i2 sum2 1g
vinjection3 inn3 sum3 dc 0 ac 0
iinjection3 0 inn3 dc 0 ac 0
rdc3 w3 sum3 1g
vinjection4 inn4 sum4 dc 0 ac 0
iinjection4 0 inn4 dc 0 ac 0
rdc4 i4 sum4 1g
vinjection5 inn5 sum5 dc 0 ac 0
iinjection5 0 inn5 dc 0 ac 0
rdc5 out sum5 1g
.ends held_core

* one core held in each phase
xp1 source high low low high high low low high high low low high high low low high vdd high low held_core
xp2 source low high high low low high high low low high high low low high high low vdd high low held_core

.control
op

* Each loop gets a voltage run and a current run, in both cores at once, and Middlebrook's
* formula combines them: T = (Tv Ti - 1) / (Tv + Ti + 2).
foreach k 1 2 3 4 5
  alter v.xp1.vinjection{$k} acmag = 1
  alter v.xp2.vinjection{$k} acmag = 1
  ac dec 100 1k 1g
  set voltage_run = $curplot
  alter v.xp1.vinjection{$k} acmag = 0
  alter v.xp2.vinjection{$k} acmag = 0

  alter i.xp1.iinjection{$k} acmag = 1
  alter i.xp2.iinjection{$k} acmag = 1
  ac dec 100 1k 1g
  alter i.xp1.iinjection{$k} acmag = 0
  alter i.xp2.iinjection{$k} acmag = 0

  foreach phase p1 p2
    let voltage_ratio = -{$voltage_run}.v(x{$phase}.sum{$k}) / {$voltage_run}.v(x{$phase}.inn{$k})
    * current into the summing node over current into the OTA's input
    let returned = i(v.x{$phase}.vinjection{$k})
    let current_ratio = returned / (1 - returned)
    let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac crossing_{$k}_{$phase} when loop_db = 0
    meas ac lag_{$k}_{$phase} find loop_phase when loop_db = 0
    * The margin is the angle from -1 at the crossing. The phase of a loop that VCM reaches
    * can rise from 1 kHz, so 180 deg plus the continuous phase may be 360 deg off.
    let angle = 360 + lag_{$k}_{$phase}
    let phase_margin_deg = angle - 360 * floor(angle / 360) - 180
    let integ{$k}_{$phase}_margin_deg = phase_margin_deg
    let integ{$k}_{$phase}_crossing_mhz = crossing_{$k}_{$phase} / 1e6
    print integ{$k}_{$phase}_margin_deg integ{$k}_{$phase}_crossing_mhz
    print phase_margin_deg
  end
end
.endc
.end
