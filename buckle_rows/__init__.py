"""BiCMOS SRAM read path and process monitor on IHP SG13G2, drawn with klayout.db."""
