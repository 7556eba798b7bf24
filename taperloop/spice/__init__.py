"""ngspice benches with the kit's corner libraries, run in parallel, results cached by deck."""
