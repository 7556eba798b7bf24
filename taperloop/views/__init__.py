"""Writers of the library views: CDL/SPICE schematics, Verilog, LEF, Liberty."""
