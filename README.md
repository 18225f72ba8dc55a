# algstack

2.45 GHz differential stacked power amplifier on IHP SG13G2.
