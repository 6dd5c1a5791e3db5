// written by benches/model.py from the block simulations at tt
localparam real SUPPLY = 1.200000e+00;  // V, corner supply
localparam real TEMP_C = 2.500000e+01;  // C, corner temperature
localparam real IBIAS_NOMINAL = 1.000000e-05;  // A, reference current of the block decks
localparam real IREAD = 4.920741e-05;  // A, cell read current, cells schematic, core extracted
localparam real CBL = 1.924506e-14;  // F, bitline capacitance, cells schematic, core extracted
localparam real TWRITE = 1.367388e-10;  // s, word line to the written cell's q at half supply
localparam real ITAIL = 1.746630e-05;  // A, preamplifier tail current, extracted core
localparam real RLOAD = 1.506215e+04;  // ohm, fully steered split over the tail current, extracted core
localparam real GAIN = 2.554810e+00;  // V/V, preamplifier small-signal gain, extracted core
localparam real TAU_PREAMP = 5.706401e-10;  // s, preamplifier time constant from its bandwidth, extracted core
localparam real T0 = 2.320618e-10;  // s, sense latch integration time, extracted core
localparam real TAU_LATCH = 1.446215e-11;  // s, sense latch regeneration time constant, extracted core
localparam real TOUT = 1.735274e-10;  // s, output latch from the sense latch output to DOUT, schematic behind the extracted core
