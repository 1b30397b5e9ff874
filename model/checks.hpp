#pragma once

#include <cstdio>
#include <string>
#include <vector>

namespace cuatro {

// a check of a case that is known to fail, named by the case and the check's label
struct ListedMiss {
  std::string name;
  std::string label;
  std::string reason;
};

// Failed checks, each printed as it happens. A listed check is printed with its reason whether it
// misses or passes and is never a failure, but one that never ran fails when the list is closed.
class Checks {
 public:
  explicit Checks(std::FILE* out = stdout) : out_(out) {}

  void list(const std::vector<ListedMiss>& misses);
  void check(bool condition, const std::string& name, const std::string& what, const std::string& label = "");
  void close();
  int failures() const { return failures_; }
  int listed_misses() const { return listed_misses_; }
  int listed_passes() const { return listed_passes_; }

 private:
  struct Listed {
    ListedMiss miss;
    bool ran = false;
  };

  std::FILE* out_;
  std::vector<Listed> listed_;
  int failures_ = 0;
  int listed_misses_ = 0;
  int listed_passes_ = 0;
};

// one tally for the whole bench program
Checks& checks();
void check(bool condition, const std::string& name, const std::string& what, const std::string& label = "");

}  // namespace cuatro
