"""torsiz: sizes threshold-inverter quantizers on IHP SG13G2 thick-oxide CMOS."""

__version__ = "0.1.0"
