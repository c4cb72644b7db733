# Measures on a node pair found no vector

The first function and settling runs failed every measure with "no such vector as v(inp,inn)". In a .control section `meas ... find` takes a vector, not the two-node form that the netlist's .meas accepts. Each bench now builds the difference first (`let output_diff = v(outp) - v(outn)`) and measures that vector.
