// ----------------------------------------------------------------------------
// job.cpp  what every characterisation job is given
// ----------------------------------------------------------------------------
#include "char/job.h"

namespace sneakpulse {

std::string rendered_deck_path(const JobSetup &setup) {
  size_t slash = setup.deck_template.find_last_of('/');
  std::string name =
      slash == std::string::npos ? setup.deck_template : setup.deck_template.substr(slash + 1);
  return setup.run_dir + "/" + name;
}

}  // namespace sneakpulse
