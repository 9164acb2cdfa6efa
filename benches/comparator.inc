* the comparator's fixture and its trip point by bisection, shared by its two benches

Vdd vdd 0 {vdd}
Ib1 vdd ib 10u

* filter output stand-in: common mode VDD/2, each output through 200 ohm into
* its 2 pF load; vofs is the searched offset, vstep the overdrive
Vcm cm 0 {vdd/2}
Vofs dofs 0 0
Vstep dstep 0 pwl(0 0 1n 0) ac 1
Bp inp_s 0 v = v(cm) + (v(dofs) + v(dstep)) / 2
Bn inn_s 0 v = v(cm) - (v(dofs) + v(dstep)) / 2
Rsp inp_s inp 200
Rsn inn_s inn 200
Clp inp 0 2p
Cln inn 0 2p

* strobe and swap from kit buffers, as the calibration logic drives them
Vstb stb_s 0 pwl(0 0 1n 0)
Vswp swp_s 0 0
Rstb stb_s stb_r 50
Rswp swp_s swp_r 50
Xbs stb_r 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbw swp_r 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

Xdut vdd 0 inp inn swap strobe ib cmp pa pb comparator

* load: the kit buffer that takes CMP into the logic
Xbc cmp 0 0 vdd vdd cmp_x sky130_fd_sc_hd__buf_2

.control
* vectors live in the constants plot, so each run keeps them
op
setplot const
let vsup = op1.v(vdd)
let high = vsup
let offset_mv = 0
let offset_swap_mv = 0
let up_ns = 0
let dn_ns = 0
let decide_ns = 0
let kick_mv = 0
let gain = 0
let noise_mv = 0
let supply_ua = 0
alter @vstb[pwl] = [ 0 0 5n 0 5.2n $&high 20n $&high ]

* trip point by bisection, one strobe a step, to 10 uV. Each step starts from the operating
* point with the strobe low: the latch precharged, and the set-reset latch in whatever state
* Newton finds, at times its metastable point, which the decision then sets or resets; so its
* wiring must not reach the latch or the inputs (layout/comparator.py gives it rows of its own)
let pass = 0
while pass lt 2
  setplot const
  let low_mv = -10
  let high_mv = 10
  let step = 0
  let above = 0
  while step lt 11
    setplot const
    let mid = (low_mv + high_mv) / 2
    let mid_v = mid / 1000
    alter vofs dc = $&mid_v
    tran 20p 12n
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
    alter vswp dc = $&high
  else
    let offset_swap_mv = (low_mv + high_mv) / 2
    alter vswp dc = 0
  end
  let pass = pass + 1
end

.endc
