// ----------------------------------------------------------------------------
// unseen.cpp  table values against direct searches off the grid
// ----------------------------------------------------------------------------
#include "char/unseen.h"

#include <cmath>
#include <map>
#include <memory>

#include "common/error.h"

namespace sneakpulse {

PassRule remembered(const PassRule &rule) {
  auto verdicts = std::make_shared<std::map<double, bool>>();
  return [rule, verdicts](double value) {
    auto found = verdicts->find(value);
    if (found != verdicts->end()) return found->second;
    bool passes = rule(value);
    verdicts->emplace(value, passes);
    return passes;
  };
}

UnseenCheck check_unseen_point(const std::string &what, double lookup, const Bracket &cold,
                               const PassRule &rule, double bound) {
  if (!std::isfinite(lookup)) throw Error(what + ": the table's value is not finite");
  if (!(bound > 0) || !std::isfinite(bound)) throw Error(what + ": the bound is not positive");
  if (!(cold.passing > cold.failing) || !std::isfinite(cold.passing) || !std::isfinite(cold.failing))
    throw Error(what + ": the cold bracket's passing end must lie above its failing end");

  // Decision first; the search asks for both ends again and is given them
  PassRule once = remembered(rule);
  UnseenCheck check;
  check.lookup = lookup;
  check.above_passes = once(lookup + bound);
  check.below_fails = !once(lookup - bound);

  SearchLimits limits;
  limits.warm_half_width = bound;
  check.search = bisect_from(what, lookup, cold, once, limits);
  check.simulated = check.search.value;
  return check;
}

}  // namespace sneakpulse
