# Operating point of the whole modulator

With test_open low the tuning input hangs on the integrator's output, and the operating point of the whole modulator
failed after gmin and source stepping ("trouble with node ibias"). ngspice then fell back to a transient operating
point, which with a tstep of 5 ps went through, and with 50 ps stopped with 'timestep too small'. The same netlist
converged with test_open high. The dc_codes deck now sets nodesets of 0.6 V on vint, vtune and the summing node, and
the operating point converges directly. The bench also reports when a run still went through the fallback.
