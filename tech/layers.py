"""Layer map of the llsc library: the gdsfactory LayerMap of the sky130A GDS layer/datatype pairs under the
kit's layer names. The numbers (and where they were checked) are in tech/layer_numbers.py."""
from gdsfactory.technology import LayerMap

from tech.layer_numbers import NUMBERS
from tech.layer_numbers import PIN_LAYERS, pair  # noqa: F401  (re-exported for the drawing code)

# one member per entry of NUMBERS, in its order: LAYER.met1 == (68, 20), LAYER.li1_pin == (67, 16), ...
LlscLayerMap = LayerMap("LlscLayerMap", list(NUMBERS.items()))
LAYER = LlscLayerMap
