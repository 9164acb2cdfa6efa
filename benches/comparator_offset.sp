Houvex comparator offset: the trip point with and without the input swap
.include $ROOT/benches/comparator.inc

.control
setplot const
echo "offset_mv = $&offset_mv"
echo "offset_swap_mv = $&offset_swap_mv"
* both trip points are in the input's sense (the bisection inverts the answer under swap), so the
* offset behind the swap changes sign between them and their midpoint is what lies ahead of it:
* the part that the calibration's mean of its two searches does not cancel
let uncancelled_mv = (offset_mv + offset_swap_mv) / 2
echo "uncancelled_mv = $&uncancelled_mv"
.endc

.end
