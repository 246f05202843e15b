from .floorplan import load_floorplan
from .netlist import LayoutError, read_netlist
from .writer import Layout, draw_layout, mag_size_um, plan_layout, write_layout

__all__ = ["Layout", "LayoutError", "draw_layout", "load_floorplan", "mag_size_um", "plan_layout", "read_netlist", "write_layout"]
