"""llsc technology package: layer map, design rules, cross-sections, cell template, drawing primitives, GDS writer.

The llsc gdsfactory PDK is activated by tech.template (which every cell source imports) and by tech.build
before it builds (gdsfactory otherwise tries to import a module named after the environment variable PDK).
Importing the package itself loads no gdsfactory, so tech.spec, tech.rules and tech.layer_numbers import in
well under a second and the cell builder checks the specification before it loads gdsfactory."""
