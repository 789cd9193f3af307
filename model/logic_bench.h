// The logic bench's case of the binary
#pragma once

#include <ostream>

#include "arguments.h"

namespace model {

// The logic case: run=start, dropout, hold or ratio, each closed around synth_ctrl
// with a second APB master that reads the status registers.
void run_logic(const Arguments& arguments, std::ostream& out);

}  // namespace model
