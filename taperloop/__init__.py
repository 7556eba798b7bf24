"""ig-taperloop: a row library and a closed-loop cross-domain driver sizer for IHP SG13G2."""
__version__ = "0.1.0"
