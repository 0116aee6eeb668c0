BRAND cell B capacitance in circuit
* ----------------------------------------------------------------------------
* cell_cap_b.sp    Cell B input and output capacitance at 26 GHz
* ----------------------------------------------------------------------------
* Collector current of cell B at tt with the bias at code 2 (make cell-y21)
.param ic_target = 5.7333m

xdut    base col vb ve 0        brand_cell_b

.include benches/cell_cap.inc
.end
