BRAND cell A capacitance in circuit
* ----------------------------------------------------------------------------
* cell_cap_a.sp    Cell A input and output capacitance at 26 GHz
* ----------------------------------------------------------------------------
* Collector current of cell A at tt with the bias at code 2 (power bench)
.param ic_target = 6.50m

xdut    base col vb ve 0        brand_cell_a

.include benches/cell_cap.inc
.end
