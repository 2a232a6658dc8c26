// Model parameters with known answers: 1.2 pF, A0 beta of 1000, a fast loop,
// no offsets, a column of 3.6 uA cells whose lines hold still
localparam real CF = 1.2e-12;
localparam real VOS = 0.0;
localparam real VOCM_ERROR = 0.0;
localparam real A0 = 1000.0;
localparam real BETA = 1.0;
localparam real TAU = 1.0e-12;
localparam real CMP_OFFSET = 0.0;
localparam real CMP_CM = 0.0;
localparam real LINE_CAPACITANCE = 1.0;
localparam real NODE_CHARGE = 0.0;
localparam real LEVEL_HIGH = 0.4;
localparam real LEVEL_MIDDLE = 0.3;
localparam real LEVEL_LOW = 0.2;
localparam real CELL_HIGH = 3.6e-6;
localparam real CELL_MIDDLE = 3.6e-6;
localparam real CELL_LOW = 3.6e-6;
