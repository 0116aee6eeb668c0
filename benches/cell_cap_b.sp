BRAND cell B capacitance in circuit
* ----------------------------------------------------------------------------
* cell_cap_b.sp    Cell B input and output capacitance at 26 GHz
* ----------------------------------------------------------------------------
* Collector current of cell B at tt with the bias at code 2 (power bench)
.param ic_target = 5.85m

xdut    base col vb ve 0        brand_cell_b

.include benches/cell_cap.inc
.end
