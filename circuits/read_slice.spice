.subckt read_slice rbl pre_b ren pbias vref strobe q qb vdd_read vdd_comparators vss
* The read path and the comparator keep their own supplies, which the power bench meters apart.
Xread rbl pre_b ren pbias vdd_read vss read_path
Xcmp vref rbl strobe q qb vdd_comparators vss strongarm
.ends read_slice
