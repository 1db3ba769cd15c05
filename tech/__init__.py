"""llsc technology package: layer map, design rules, cross-sections, cell template, drawing primitives, GDS writer.

Importing the package activates the llsc gdsfactory PDK (gdsfactory otherwise tries to import a module
named after the environment variable PDK)."""
from tech.pdk import activate as _activate

_activate()
