// pllmeas.cpp - entry point of the surf-clock measurement command (see cli.cpp).
#include "meas.hpp"

#include <iostream>

int main(int argc, char** argv) {
    return meas::pllmeas(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
