"""hoard-bias: sizing tool for current-mode blocks on IHP SG13G2 at 1.2 V.

Takes a block from a target to a sized netlist, trim codes and a datasheet run; what each
command does is in "hoard-bias: architecture", section 3 (The tool).
"""

__version__ = "0.1.0"
