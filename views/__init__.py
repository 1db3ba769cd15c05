"""Views of the llsc cells: LEF, Verilog and merged library files, and the gates on them."""
