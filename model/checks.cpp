#include "checks.hpp"

#include <stdexcept>

namespace cuatro {

void Checks::list(const std::vector<ListedMiss>& misses) {
  for (const ListedMiss& miss : misses) {
    if (miss.label.empty() || miss.reason.empty())
      throw std::invalid_argument("a listed miss of " + miss.name + " has no label or no reason");
    listed_.push_back({miss, false});
  }
}

void Checks::check(bool condition, const std::string& name, const std::string& what, const std::string& label) {
  for (Listed& listed : listed_) {
    if (label.empty() || listed.miss.name != name || listed.miss.label != label)
      continue;
    listed.ran = true;
    if (condition) {
      ++listed_passes_;
      std::fprintf(out_, "LISTED PASS %s: %s passed, listed as a miss because %s\n", name.c_str(), label.c_str(),
                   listed.miss.reason.c_str());
    } else {
      ++listed_misses_;
      std::fprintf(out_, "MISS %s: %s (listed: %s)\n", name.c_str(), what.c_str(), listed.miss.reason.c_str());
    }
    return;
  }
  if (!condition) {
    ++failures_;
    std::fprintf(out_, "FAIL %s: %s\n", name.c_str(), what.c_str());
  }
}

void Checks::close() {
  for (Listed& listed : listed_)
    if (!listed.ran) {
      ++failures_;
      std::fprintf(out_, "FAIL %s: the listed check '%s' never ran\n", listed.miss.name.c_str(),
                   listed.miss.label.c_str());
      listed.ran = true;
    }
}

Checks& checks() {
  static Checks tally;
  return tally;
}

void check(bool condition, const std::string& name, const std::string& what, const std::string& label) {
  checks().check(condition, name, what, label);
}

}  // namespace cuatro
