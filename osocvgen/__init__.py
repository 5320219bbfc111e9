"""osocvgen: timing and variation views for sky130_fd_sc_hd cells from ngspice."""

__version__ = "0.1.0"
