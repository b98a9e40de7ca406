// ============================================================================
// font.hpp   built-in 5x7 bitmap font
// ============================================================================
#pragma once

#include <cstdint>

namespace plot {

// Five column bytes for a printable ASCII character, bit 0 at the top and
// bit 6 on the baseline.
// Other characters give a filled box.
const uint8_t* glyph(char character);

}  // namespace plot
