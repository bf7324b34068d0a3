// ---------------------------------------------------------------------------
// first_point.cpp: start of the size search
// ---------------------------------------------------------------------------
#include "size/size.hpp"

namespace efsteer::sizing {

// The middle grid value of each param, the lower of two middles.
std::map<std::string, std::string> first_point(const SizeSpec& spec, const Schematic& schematic,
                                               const FirstPointInputs& inputs) {
    std::map<std::string, std::string> values;
    for (const auto& param : spec.params) values[param.name] = param.values[(param.values.size() - 1) / 2];
    return values;
}

}  // namespace efsteer::sizing
