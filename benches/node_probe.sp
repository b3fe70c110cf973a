* timing node capacitance of an extracted block
* ==============================================================================
* benches/node_probe.sp   small-signal capacitance of one extracted node
* ==============================================================================

.lib $lib $corner
.temp $temp

* An inner net of the block is reached by making it global.
$globals
.include $netlist

* ------------------------------------------------------------------ levels
$sources

* ------------------------------------------------------------------ block
xblock $ports $cell

.control
op
ac lin 1 $frequency $frequency
let c_node = -imag(i(vp_node))/(2*pi*$frequency)
print c_node
.endc
.end
