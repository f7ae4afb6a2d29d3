// ============================================================================
// registers.hpp  rx_logic register addresses, states and causes
// ============================================================================
#pragma once

namespace logic {

// ---------------------------------------------------------------- registers
enum Register : int {
    CONTROL = 0x00, STATUS = 0x01, PHASE = 0x02, H1_INIT = 0x03, GAINS = 0x04, SCAN = 0x05, OFFSET = 0x06,
    CODE_0 = 0x08, ERRORS_0 = 0x10, BITS_LO = 0x14, BITS_HI = 0x15, TIMER_LO = 0x16, TIMER_HI = 0x17,
    OVERRIDE_0 = 0x18, COMMAND = 0x20, NULL_TIMEOUT = 0x21, ACQ_TIMEOUT = 0x22, SCAN_TIMEOUT = 0x23,
    TOTAL_TIMEOUT = 0x24, DWELL = 0x25, WINDOW = 0x26, NULL_WORDS = 0x27, ACQ_WORDS = 0x28, SCAN_WORDS = 0x29,
    LOCK_WORDS = 0x2A, LOCK_LOSSES = 0x2B, FREQUENCY = 0x2C, SCAN_RESULT = 0x2D, GENERATOR = 0x2E,
    EDGE_CODE = 0x2F, TIE_0 = 0x30, BAND_SELECT = 0x34, BAND = 0x35
};

enum State : int { RESET = 0, NULL_STATE = 1, ACQUIRE = 2, SCANNING = 3, RUN = 4, FAULT = 15 };

enum Cause : int {
    NONE = 0, OFFSET_RANGE = 1, NULL_TIMEOUT_CAUSE = 2, NO_TRANSITIONS = 3, VOTES_UNBALANCED = 4,
    FEW_ERRORLESS = 5, SCAN_TIMEOUT_CAUSE = 6, BRINGUP_TIMEOUT = 7, NO_SYNC = 8
};

}  // namespace logic
