Houvex model parameters: the comparator's trip point, without and with the input swap

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the fixture of the comparator benches: filter output stand-in, 200 ohm into 2 pF, strobe and
* swap from kit buffers, CMP into a kit buffer
vdd vdd 0 {vdd}
ib1 vdd ib 10u
vcm cm 0 {vdd/2}
vofs dofs 0 0
bp inp_s 0 v = v(cm) + v(dofs) / 2
bn inn_s 0 v = v(cm) - v(dofs) / 2
rsp inp_s inp 200
rsn inn_s inn 200
clp inp 0 2p
cln inn 0 2p
vstb stb_s 0 pwl(0 0 0.5n 0 0.7n {vdd})
vswp swp_s 0 0
rstb stb_s stb_r 50
rswp swp_s swp_r 50
xbs stb_r 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbw swp_r 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xdut vdd 0 inp inn swap strobe ib cmp pa pb comparator
xbc cmp 0 0 vdd vdd cmp_x sky130_fd_sc_hd__buf_2

* starting points at the comparator's ports only, so that the deck runs on the drawn block as on its
* schematic: the preamplifier's outputs; the strobe is low at the operating point, so the latch is
* precharged, and whatever state the set-reset latch starts in, the decision sets or resets it
.nodeset v(pa)={vdd-0.75} v(pb)={vdd-0.75}

.control
* the input settles in the operating point; the strobe rises 0.5 ns in. The drawn comparator
* decides 0.25 mV in 2.5 ns at ss_cold (its wiring), and 0.04 mV, the least that the last step
* can leave, about 0.6 ns later: CMP is read 4.5 ns after the strobe (at 3 ns it read 0.28 mV
* for a trip point of 0). Seven halvings of +-5.12 mV leave 0.08 mV, a sixth of a trim step,
* which is all that the calibration's search resolves
op
setplot const
let vsup = op1.v(vdd)
let offset_mv = 0
let offset_swap_mv = 0
let pass = 0
while pass lt 2
  setplot const
  let low_mv = -5.12
  let high_mv = 5.12
  let above = 0
  let step = 0
  while step lt 7
    setplot const
    let mid = (low_mv + high_mv) / 2
    let mid_v = mid / 1000
    alter vofs dc = $&mid_v
    tran 20p 5n
    * with the inputs swapped the answer is inverted
    let const.above = (v(cmp)[length(v(cmp)) - 1] gt const.vsup / 2) ne const.pass
    if const.above
      let const.high_mv = const.mid
    else
      let const.low_mv = const.mid
    end
    let const.step = const.step + 1
  end
  setplot const
  if pass eq 0
    let offset_mv = (low_mv + high_mv) / 2
    alter vswp dc = $&vsup
  else
    let offset_swap_mv = (low_mv + high_mv) / 2
  end
  let pass = pass + 1
end
print offset_mv offset_swap_mv
.endc
.end
