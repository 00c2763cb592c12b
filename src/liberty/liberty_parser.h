// ----------------------------------------------------------------------------
// liberty_parser.h  Liberty syntax tree and reader
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace sneakpulse {

// `name : value;` is simple, `name(a, b);` is complex; quotes are removed
struct LibertyAttribute {
  std::string name;
  bool complex = false;
  std::vector<std::string> values;
  int line = 0;
};

// `type(name, ...) { ... }`
struct LibertyGroup {
  std::string type;
  std::vector<std::string> names;
  int line = 0;
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;

  const LibertyAttribute *attribute(const std::string &name) const;
  const LibertyGroup *group(const std::string &type, const std::string &name) const;
  std::vector<const LibertyGroup *> groups_of(const std::string &type) const;
  std::string name() const { return names.empty() ? std::string() : names.front(); }
};

struct LibertyFile {
  std::string path;
  LibertyGroup library;
};

struct LibertyReadOptions {
  // Kit files are read with this set, so that no table value of theirs is
  // ever held in memory
  bool drop_values = false;
};

// Reads a Liberty file, plain or gzip-compressed; throws Error naming the
// file and line on a syntax error
LibertyFile read_liberty(const std::string &path, const LibertyReadOptions &options);
LibertyFile parse_liberty(const std::string &text, const std::string &path,
                          const LibertyReadOptions &options);

// Numbers of an attribute; a garbled one throws Error naming file, line and key
double liberty_number(const LibertyFile &file, const LibertyAttribute &attribute,
                      size_t position = 0);
std::vector<double> liberty_number_list(const LibertyFile &file,
                                        const LibertyAttribute &attribute,
                                        const std::string &text);
std::string liberty_where(const LibertyFile &file, int line);

}  // namespace sneakpulse
