"""Layout primitives and blocks for a 28 GHz LO path on IHP SG13G2."""
