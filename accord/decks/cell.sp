* accord-twin cell deck: {cell} at {corner}
{models}
.options method=gear reltol={reltol} gmin={gmin}
{netlist}

* load bank: the cell under its own name, whose device multipliers are altered
{bank}

* switch for the half-vdd start of the rings
.model start_switch sw vt=0.5 vh=0.1 ron={on} roff={off}

* rails, sweep and start levels
vhigh high 0 {vdd}
vlow low 0 0
vsweep sweep 0 0
vmid mid 0 {half}
vmid_offset mid_offset 0 {half_offset}
vstart start 0 pwl(0 0 1 0)

{instances}
.end
