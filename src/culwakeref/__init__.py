"""culwakeref: a reference specification to a sized, laid-out, extracted block on IHP SG13G2."""
