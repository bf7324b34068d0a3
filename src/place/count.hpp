// ---------------------------------------------------------------------------
// count.hpp: z3 optimisers under a resource count
// ---------------------------------------------------------------------------
#pragma once

#include <z3++.h>

namespace efsteer {

// An optimiser that stops after RLIMIT units of z3's resource count.
inline void limit_count(z3::context& context, z3::optimize& solver, unsigned rlimit) {
    z3::params params(context);
    params.set("rlimit", rlimit);
    solver.set(params);
}

// The resource count that the last check used.
inline unsigned long long count_used(z3::optimize& solver) {
    auto statistics = solver.statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? statistics.uint_value(i)
                                         : static_cast<unsigned long long>(statistics.double_value(i));
    return 0;
}

}  // namespace efsteer
