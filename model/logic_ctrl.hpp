#pragma once

#include <memory>

#include "loop.hpp"

namespace urbel {

// The Verilated urbel_ctrl behind the loop's Logic interface.
std::unique_ptr<Logic> make_ctrl_logic();

}  // namespace urbel
