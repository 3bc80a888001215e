# rx_clkbuf operating point fails at ss_cold

A transient of `rx_clkbuf` with `deser_2to4` at ss_cold stopped before the first time point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and every node read NaN. The same deck converged at tt and ff_hot, and each cell converged alone with ideal inputs. The static flops have symmetric latches that the operating point can leave at their metastable point.

Every bench with these cells sets `.options rshunt=1e9`, which adds 1 Gohm from each node to ground and lets the operating point converge. The shunt draws less than 1 nA per node, so it does not change the timing.
