package reumon_registers_pkg;

    // byte addresses
    localparam logic [7:0] REGISTER_ID            = 8'h00;
    localparam logic [7:0] REGISTER_CONTROL       = 8'h04;
    localparam logic [7:0] REGISTER_STATUS        = 8'h08;
    localparam logic [7:0] REGISTER_CODES         = 8'h0C;
    localparam logic [7:0] REGISTER_BOOST         = 8'h10;
    localparam logic [7:0] REGISTER_LOCK_TIMEOUT  = 8'h14;
    localparam logic [7:0] REGISTER_DLEV_TIMEOUT  = 8'h18;
    localparam logic [7:0] REGISTER_SCAN_WORDS    = 8'h1C;
    localparam logic [7:0] REGISTER_SCAN_TIMEOUT  = 8'h20;
    localparam logic [7:0] REGISTER_SCAN_POINT    = 8'h24;
    localparam logic [7:0] REGISTER_SCAN_COUNT    = 8'h28;
    localparam logic [7:0] REGISTER_PRBS_BITS     = 8'h2C;
    localparam logic [7:0] REGISTER_PRBS_ERRORS   = 8'h30;
    localparam logic [7:0] REGISTER_CYCLES        = 8'h34;
    localparam logic [7:0] REGISTER_CDR_INTEGRAL  = 8'h38;
    localparam logic [7:0] REGISTER_CHECK_WINDOW  = 8'h3C;
    localparam logic [7:0] REGISTER_CHECK_LIMITS  = 8'h40;
    localparam logic [7:0] REGISTER_DLEV_FLOOR    = 8'h44;
    localparam logic [7:0] REGISTER_FORCE         = 8'h48;
    localparam logic [7:0] REGISTER_LOCK_LIMITS   = 8'h4C;
    localparam logic [7:0] REGISTER_CHECK_LOW     = 8'h50;
    localparam logic [7:0] REGISTER_CHECK_SAMPLES = 8'h54;
    localparam logic [7:0] REGISTER_LOCK_RUN      = 8'h58;

    localparam logic [31:0] REUMON_ID = 32'h52450001;

    // CONTROL bits
    localparam int CONTROL_TRAIN_START   = 0;
    localparam int CONTROL_SCAN_START    = 1;
    localparam int CONTROL_PATTERN       = 2;
    localparam int CONTROL_CHECKER_CLEAR = 3;
    localparam int CONTROL_FORCE         = 4;

    // STATUS bits
    localparam int STATUS_TRAIN_BUSY     = 0;
    localparam int STATUS_TRAINED        = 1;
    localparam int STATUS_LOCK_TIMEOUT   = 2;
    localparam int STATUS_DLEV_TIMEOUT   = 3;
    localparam int STATUS_SCAN_BUSY      = 4;
    localparam int STATUS_SCAN_READY     = 5;
    localparam int STATUS_SCAN_TIMEOUT   = 6;
    localparam int STATUS_SCAN_DONE      = 7;
    localparam int STATUS_CHECKER_SYNCED = 8;
    localparam int STATUS_LOCKED         = 9;
    localparam int STATUS_CHECK_FAILED   = 10;

    // fields, each as its lowest bit and its width
    localparam int CODES_PI_SHIFT                   = 0;
    localparam int CODES_PI_WIDTH                   = 6;
    localparam int CODES_MON_SHIFT                  = 8;
    localparam int CODES_MON_WIDTH                  = 6;
    localparam int CODES_DLEV_SHIFT                 = 16;
    localparam int CODES_DLEV_WIDTH                 = 5;
    localparam int CODES_MLEV_SHIFT                 = 24;
    localparam int CODES_MLEV_WIDTH                 = 5;
    localparam int BOOST_CODE_SHIFT                 = 0;
    localparam int BOOST_CODE_WIDTH                 = 3;
    localparam int SCAN_POINT_PHASE_SHIFT           = 0;
    localparam int SCAN_POINT_PHASE_WIDTH           = 6;
    localparam int SCAN_POINT_LEVEL_SHIFT           = 8;
    localparam int SCAN_POINT_LEVEL_WIDTH           = 5;
    localparam int CHECK_LIMITS_LOW_LIMIT_SHIFT     = 0;
    localparam int CHECK_LIMITS_LOW_LIMIT_WIDTH     = 16;
    localparam int CHECK_LIMITS_LEAST_SAMPLES_SHIFT = 16;
    localparam int CHECK_LIMITS_LEAST_SAMPLES_WIDTH = 16;
    localparam int DLEV_FLOOR_CODE_SHIFT            = 0;
    localparam int DLEV_FLOOR_CODE_WIDTH            = 5;
    localparam int FORCE_PI_SHIFT                   = 0;
    localparam int FORCE_PI_WIDTH                   = 6;
    localparam int FORCE_DLEV_SHIFT                 = 16;
    localparam int FORCE_DLEV_WIDTH                 = 5;
    localparam int LOCK_LIMITS_IMBALANCE_SHIFT      = 0;
    localparam int LOCK_LIMITS_IMBALANCE_WIDTH      = 16;
    localparam int LOCK_LIMITS_VOTES_SHIFT          = 16;
    localparam int LOCK_LIMITS_VOTES_WIDTH          = 16;
    localparam int CHECK_LOW_COUNT_SHIFT            = 0;
    localparam int CHECK_LOW_COUNT_WIDTH            = 16;
    localparam int CHECK_SAMPLES_ONES_SHIFT         = 0;
    localparam int CHECK_SAMPLES_ONES_WIDTH         = 16;
    localparam int CHECK_SAMPLES_ZEROS_SHIFT        = 16;
    localparam int CHECK_SAMPLES_ZEROS_WIDTH        = 16;
    localparam int LOCK_RUN_LONGEST_SHIFT           = 0;
    localparam int LOCK_RUN_LONGEST_WIDTH           = 16;

endpackage
