// written by benches/model.py from the block simulations at tt
localparam real SUPPLY = 1.200000e+00;  // V, corner supply
localparam real TEMP_C = 2.500000e+01;  // C, corner temperature
localparam real IBIAS_NOMINAL = 1.000000e-05;  // A, reference current of the block decks
localparam real IREAD = 5.225913e-05;  // A, cell read current, cells schematic, core extracted
localparam real CBL = 3.311554e-14;  // F, bitline capacitance, cells schematic, core extracted
localparam real TWRITE = 1.562216e-10;  // s, word line to the written cell's q at half supply
localparam real ITAIL = 2.322000e-05;  // A, preamplifier tail current, extracted core
localparam real RLOAD = 1.169035e+04;  // ohm, fully steered split over the tail current, extracted core
localparam real GAIN = 2.525150e+00;  // V/V, preamplifier small-signal gain, extracted core
localparam real TAU_PREAMP = 2.610304e-10;  // s, preamplifier time constant from its bandwidth, extracted core
localparam real T0 = 7.226506e-11;  // s, sense latch integration time, extracted core
localparam real TAU_LATCH = 1.416663e-11;  // s, sense latch regeneration time constant, extracted core
localparam real TOUT = 1.604562e-10;  // s, output latch from the sense latch output to DOUT, schematic behind the extracted core
