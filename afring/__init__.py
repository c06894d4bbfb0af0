"""afring: Katto 2006 compact MOSFET model on IHP SG13G2."""
