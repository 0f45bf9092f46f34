ketrad model fixture: the struck cell in its row and column, with drivers, read paths, comparator and bias

* SUPPLY, MASTER CURRENT AND REFERENCE
VDD vdd 0 {vdd}
Ibias vdd ibias_src 1u
Rbias_src ibias_src 0 10meg
Rbias ibias_src ibias 1k
XBIAS ibias vdd nbias pbias vdd 0 bias
Vref_src vref_src 0 {vdd-0.3}
Rref vref_src vref 1k
Cref vref 0 3p

* CONTROLS FROM THE SCAN CONTROLLER
* Each deck drives the *_src nodes with its own timing; every control reaches its block through 200 ohm.
Rwsel_s wsel_s_src wsel_s 200
Rwsel_e wsel_e_src wsel_e 200
Rwsel_o wsel_o_src wsel_o 200
Rrsel_s rsel_s_src rsel_s 200
Rrsel_e 0 rsel_e 200
Rrsel_o 0 rsel_o 200
Rwdata_n wdata_n_src wdata_n 200
Rwdata_z wdata_z_src wdata_z 200
Rwen wen_src wen 200
Vwen wen_src 0 {vdd}
Rpre pre_b_src pre_b 200
Rren ren_src ren 200
Rclk clk_src clk 200

* ROW DRIVERS
* Row s holds the struck cell. The seven other even rows of its column hold '0' and the eight odd rows '1',
* so each group of idle rows shares one driver.
XROWS wsel_s rsel_s wwlb_s rsl_s vdd 0 row_driver
XROWE wsel_e rsel_e wwlb_e rsl_e vdd 0 row_driver
XROWO wsel_o rsel_o wwlb_o rsl_o vdd 0 row_driver
Cw_wwlb_s wwlb_s 0 8f
Cw_rsl_s rsl_s 0 8f

* STRUCK COLUMN
* Column a carries the struck cell xs. Its WBL driver belongs to each deck, because the trip deck writes
* any level there.
XS wbl_a wwlb_s rbl_a rsl_s vdd 0 cell
XA2 wbl_a wwlb_e rbl_a rsl_e vdd 0 cell
XA4 wbl_a wwlb_e rbl_a rsl_e vdd 0 cell
XA6 wbl_a wwlb_e rbl_a rsl_e vdd 0 cell
XA8 wbl_a wwlb_e rbl_a rsl_e vdd 0 cell
XA10 wbl_a wwlb_e rbl_a rsl_e vdd 0 cell
XA12 wbl_a wwlb_e rbl_a rsl_e vdd 0 cell
XA14 wbl_a wwlb_e rbl_a rsl_e vdd 0 cell
XA1 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
XA3 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
XA5 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
XA7 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
XA9 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
XA11 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
XA13 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
XA15 wbl_a wwlb_o rbl_a rsl_o vdd 0 cell
Cw_rbl_a rbl_a 0 7f
Cw_wbl_a wbl_a 0 7f
XRPA rbl_a pre_b ren pbias vdd 0 read_path
XCMP vref rbl_a clk q qb vdd 0 strongarm
Cq q 0 5f
Cqb qb 0 5f

* ROW NEIGHBOURS
* The checkerboard puts eight '1' cells and seven '0' cells beside xs on RSL. Each group shares a bitline
* whose load is its columns' together (wire, 15 idle drains and comparator input, 20 fF a column), so every
* '1' cell draws its own column's current from RSL.
XN1 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XN2 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XN3 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XN4 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XN5 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XN6 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XN7 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XN8 wbl_n wwlb_s rbl_n rsl_s vdd 0 cell
XZ2 wbl_z wwlb_s rbl_z rsl_s vdd 0 cell
XZ4 wbl_z wwlb_s rbl_z rsl_s vdd 0 cell
XZ6 wbl_z wwlb_s rbl_z rsl_s vdd 0 cell
XZ8 wbl_z wwlb_s rbl_z rsl_s vdd 0 cell
XZ10 wbl_z wwlb_s rbl_z rsl_s vdd 0 cell
XZ12 wbl_z wwlb_s rbl_z rsl_s vdd 0 cell
XZ14 wbl_z wwlb_s rbl_z rsl_s vdd 0 cell
Cw_rbl_n rbl_n 0 160f
Cw_rbl_z rbl_z 0 140f
XCDN wdata_n wen wbl_n vdd 0 column_driver
XCDZ wdata_z wen wbl_z vdd 0 column_driver
XRPN rbl_n pre_b ren pbias vdd 0 read_path
XRPZ rbl_z pre_b ren pbias vdd 0 read_path
