"""Planted faults: functions that take a copy of a view (GDS, CDL, SPICE netlist, Liberty, LEF,
fit file), damage one thing and write or return the damaged copy.  The tests run a check on the
copy and show that it fails.  Nothing in ``taperloop/`` makes a fault; they all live here.

Import from a test as ``from damage import layout`` (pytest puts ``tests/`` on the path)."""
