# The comparator's passive devices from the kit's own Magic generators, written as GDS for
# layout/comparator.py to place and wire: the preamplifier's load resistors as 16 parallel bars of
# res_high_po_0p69 (8 a side, joined in series by the script) and one 10 x 10 cap_mim_m3_1.
# Run by layout/comparator.py in a batch Magic with the kit's magicrc; DEVICES names the GDS prefix.
set out $::env(DEVICES)

load comparator_res
box 0 0 0 0
set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
# 8 x 18.775 um in series, 8 x (470.97 ohm/um x 18.775 + 525.8 ohm of heads) = 74.95 kohm at tt,
# the single 158 um body that the preamplifier was sized with (74.94 kohm)
dict set p l 18.775
dict set p nx 16
dict set p guard 0
sky130::sky130_fd_pr__res_high_po_0p69_draw $p
save comparator_res
gds write ${out}_res.gds

load comparator_cap
box 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 10
dict set p l 10
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
save comparator_cap
gds write ${out}_cap.gds
quit -noprompt
