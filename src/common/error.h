// ----------------------------------------------------------------------------
// error.h  project error type
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace sneakpulse {

// Every failure that stops a job; the message names the file, key, arc or point
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string &message) : std::runtime_error(message) {}
};

}  // namespace sneakpulse
