Design failures
===============

Each failure met while building the circuit, with its cause and its fix.

Logic
-----

X on the clock in co-simulation
   The first co-simulated run of ``cal_ctrl`` never fired a calibration pulse. The bridges
   from the analog nets into the RTL had separate low and high thresholds, so a clock edge read
   X while it crossed the band between them. The X reached the registers and held ``fire`` at
   X. The bridges now use one threshold at VLOGIC/2, and the kit cells in front of them give
   sharp edges.
