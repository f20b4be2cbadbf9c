comparator input offset, bisection on one mismatch sample

vsupply vdd 0 {vdd}

* bias current from a pmos mirror, as from the bias cell
iref bias_ref 0 1u
xref bias_ref bias_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmirror ibias bias_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* inputs through 1 kohm about mid-rail, the difference set by the search
vcm cm_source 0 {vdd/2}
rinn cm_source inn 1k
vdiff inp_source cm_source dc 0
rinp inp_source inp 1k

* one sample and one decision a run: track 0.2 to 3 us, strobe at 3.5 us
vtrack track_source 0 pulse(0 {vdd} 0.2u 2n 2n 2.8u 10u)
rtrack track_source track_in 1k
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 pulse(0 {vdd} 3.5u 2n 2n 1u 10u)
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
ven en_source 0 {vdd}
ren en_source en_in 1k
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut inp inn en track strobe out ibias vdd 0 comparator
cout out 0 10f

.options method=gear
.save v(out) v(vdd)

.control
set num_threads=1

* the offset is the input difference where the decision flips, searched from +-30 mV.
* Plain variables carry the search, because each tran starts a plot of its own.
set low = -30e-3
set high = 30e-3

alter vdiff dc = $low
tran 5n 4.4u
let decision = v(out)[length(v(out)) - 1]
let vdd_level = v(vdd)[0]
set vdd_level = "$&vdd_level"
if decision gt 0.5 * $vdd_level
  echo comparator_offset: decides high at -30 mV
  quit 1
end
destroy all

alter vdiff dc = $high
tran 5n 4.4u
let decision = v(out)[length(v(out)) - 1]
if decision lt 0.5 * $vdd_level
  echo comparator_offset: decides low at +30 mV
  quit 1
end
destroy all

repeat 13
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdiff dc = $middle
  tran 5n 4.4u
  let decision = v(out)[length(v(out)) - 1]
  if decision gt 0.5 * $vdd_level
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end

let offset_mv = 1e3 * ($low + $high) / 2
print offset_mv
.endc

.end
