// synth_model: the loop model's command line
#include <exception>
#include <iostream>

#include "cases.h"
#include "logic_bench.h"

int main(int argc, char** argv) {
    try {
        const model::Arguments arguments = model::parse_arguments(argc, argv);
        if (arguments.name == "logic") model::run_logic(arguments, std::cout);
        else model::run_case(arguments, std::cout);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "synth_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
