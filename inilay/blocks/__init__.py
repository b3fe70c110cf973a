# ==============================================================================
# inilay/blocks/__init__.py   blocks built from the primitives
# ==============================================================================

from inilay.blocks import bias_slice, delay_tap, dpi_synapse, lif_neuron, pulse_gen

CELLS = {
    "dpi_synapse": dpi_synapse,
    "lif_neuron":  lif_neuron,
    "pulse_gen":   pulse_gen,
    "bias_slice":  bias_slice,
    "delay_tap":   delay_tap,
}
