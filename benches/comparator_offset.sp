Houvex comparator offset: the trip point with and without the input swap
.include $ROOT/benches/comparator.inc

.control
setplot const
echo "offset_mv = $&offset_mv"
echo "offset_swap_mv = $&offset_swap_mv"
.endc

.end
