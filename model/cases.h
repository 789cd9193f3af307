// The binary's cases
#pragma once

#include <ostream>

#include "arguments.h"

namespace model {

// Parse the command line; throws ModelError on anything it does not know.
Arguments parse_arguments(int argc, char** argv);

// Run one case and print its figures to out.
void run_case(const Arguments& arguments, std::ostream& out);

}  // namespace model
