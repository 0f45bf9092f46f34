ketrad model fixture: the drawn window of the struck cell in its row and column, with drivers, read paths and bias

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
* Row s is even and holds the struck cell. The seven other even rows of its column hold '0' and the eight odd
* rows '1'. Each group of idle rows has one driver a row (m), because their '1' cells draw current from RSL.
XROWS wsel_s rsel_s wwlb_s rsl_s vdd 0 row_driver
XROWE wsel_e rsel_e wwlb_e rsl_e vdd 0 row_driver m=7
XROWO wsel_o rsel_o wwlb_o rsl_o vdd 0 row_driver m=8

* CELLS OUTSIDE THE WINDOW
* The schematic cell with the wiring that the extracted array adds to SN (array_loads at tt: C_SN 5.17 fF
* extracted against 3.51 fF on the schematic), so their levels move with the bitlines as the drawn cells' do.
.subckt array_cell wbl wwlb rbl rsl vdd vss
Xc wbl wwlb rbl rsl vdd vss cell
Cwiring xc.sn vss 1.66f
.ends array_cell

* DRAWN WINDOW
* The struck cell xw.xr1c1 on column a, its '1' neighbours on row s in two columns of group n, and the odd
* rows above and below it. The window is extracted by signoff like the array.
XW wbl_n wbl_a wbl_n wwlb_o wwlb_s wwlb_o rbl_n rbl_a rbl_n rsl_o rsl_s rsl_o vdd 0 window

* REST OF THE STRUCK COLUMN
* Schematic cells, each with its share of the extracted array's wiring. array_loads at tt gave RBL 25.1 fF and
* WBL 11.6 fF extracted against 12.9 and 2.5 fF on the schematic array, so 0.77 and 0.57 fF a cell.
XA2 wbl_a wwlb_e rbl_a rsl_e vdd 0 array_cell
XA4 wbl_a wwlb_e rbl_a rsl_e vdd 0 array_cell
XA6 wbl_a wwlb_e rbl_a rsl_e vdd 0 array_cell
XA8 wbl_a wwlb_e rbl_a rsl_e vdd 0 array_cell
XA10 wbl_a wwlb_e rbl_a rsl_e vdd 0 array_cell
XA12 wbl_a wwlb_e rbl_a rsl_e vdd 0 array_cell
XA14 wbl_a wwlb_e rbl_a rsl_e vdd 0 array_cell
XA3 wbl_a wwlb_o rbl_a rsl_o vdd 0 array_cell
XA5 wbl_a wwlb_o rbl_a rsl_o vdd 0 array_cell
XA7 wbl_a wwlb_o rbl_a rsl_o vdd 0 array_cell
XA9 wbl_a wwlb_o rbl_a rsl_o vdd 0 array_cell
XA11 wbl_a wwlb_o rbl_a rsl_o vdd 0 array_cell
XA13 wbl_a wwlb_o rbl_a rsl_o vdd 0 array_cell
Cw_rbl_a rbl_a 0 10.0f
Cw_wbl_a wbl_a 0 7.4f
XRPA rbl_a pre_b ren pbias vdd 0 read_path
XCMP vref rbl_a clk q qb vdd 0 strongarm
Cq q 0 5f
Cqb qb 0 5f

* REST OF THE STRUCK ROW
* Six more '1' cells and seven '0' cells beside xw.xr1c1 on RSL. The eight '1' columns share bitline n and the
* seven '0' columns bitline z, each with one read path and one driver a column (m) and the rest of its columns'
* load (25.1 fF a column extracted, less the cells drawn here, plus 1.5 fF of comparator input). The idle even
* rows of the '1' columns hold '1' and source current into a bitline that the read pulls low, which sets RSL's
* low level, so they are drawn too (seven a column). The row's wiring outside the window is lumped at its
* driver: array_loads at tt gave RSL 24.2 fF and WWLB 20.2 fF extracted against 12.9 and 2.2 fF on the
* schematic, so 0.71 and 1.13 fF a cell.
XN3 wbl_n wwlb_s rbl_n rsl_s vdd 0 array_cell
XN4 wbl_n wwlb_s rbl_n rsl_s vdd 0 array_cell
XN5 wbl_n wwlb_s rbl_n rsl_s vdd 0 array_cell
XN6 wbl_n wwlb_s rbl_n rsl_s vdd 0 array_cell
XN7 wbl_n wwlb_s rbl_n rsl_s vdd 0 array_cell
XN8 wbl_n wwlb_s rbl_n rsl_s vdd 0 array_cell
XZ2 wbl_z wwlb_s rbl_z rsl_s vdd 0 array_cell
XZ4 wbl_z wwlb_s rbl_z rsl_s vdd 0 array_cell
XZ6 wbl_z wwlb_s rbl_z rsl_s vdd 0 array_cell
XZ8 wbl_z wwlb_s rbl_z rsl_s vdd 0 array_cell
XZ10 wbl_z wwlb_s rbl_z rsl_s vdd 0 array_cell
XZ12 wbl_z wwlb_s rbl_z rsl_s vdd 0 array_cell
XZ14 wbl_z wwlb_s rbl_z rsl_s vdd 0 array_cell
Cw_wwlb_s wwlb_s 0 14.6f
Cw_rsl_s rsl_s 0 9.2f
XNE wbl_n wwlb_e rbl_n rsl_e vdd 0 cell m=56
Cne_wiring xne.sn 0 93f  ; array_cell's 1.66 fF for each of the 56
Cw_rbl_n rbl_n 0 160f
Cw_rbl_z rbl_z 0 180f
XCDN wdata_n wen wbl_n vone 0 column_driver m=8
XCDZ wdata_z wen wbl_z vone 0 column_driver m=7
Vone vone 0 {vdd}  ; the level these drivers write as '1', lowered only to stand for '1' cells that drooped in a long hold
XRPN rbl_n pre_b ren pbias vdd 0 read_path m=8
XRPZ rbl_z pre_b ren pbias vdd 0 read_path m=7
