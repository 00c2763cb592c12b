// ----------------------------------------------------------------------------
// kit_paths.h  kit Liberty files and test case paths
// ----------------------------------------------------------------------------
#pragma once

#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>

inline std::string pdk_root() {
  const char *root = std::getenv("PDK_ROOT");
  return root && *root ? root : "/opt/pdk";
}

inline std::string liberty_case(const std::string &name) {
  return std::string(SNEAKPULSE_ROOT) + "/tests/cases/liberty/" + name;
}

inline std::string hd_tt_lib() {
  return pdk_root() +
         "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// The hdll library is installed beside sky130A here, compressed, rather than
// under libs.ref; the first file that exists is used
inline std::string hdll_tt_lib() {
  const std::string name = "sky130_fd_sc_hdll__tt_025C_1v80.lib";
  const std::vector<std::string> candidates = {
      pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hdll/lib/" + name,
      pdk_root() + "/sky130_fd_sc_hdll/nldm/" + name + ".gz",
  };
  for (const std::string &candidate : candidates)
    if (std::ifstream(candidate).good()) return candidate;
  return candidates.front();
}
