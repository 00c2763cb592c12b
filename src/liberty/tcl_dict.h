// ----------------------------------------------------------------------------
// tcl_dict.h  Tcl lists and dicts read with named errors
// ----------------------------------------------------------------------------
#pragma once

#include <tcl.h>

#include <cmath>
#include <cstdlib>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "common/error.h"

namespace sneakpulse {

// A value that is well formed but cannot be a measurement, such as a NaN or a
// negative delay. The writer's parse_results adds the commands that remake
// its file.
class ImpossibleResult : public Error {
 public:
  using Error::Error;
};

inline bool is_nan_text(const char *text) {
  char *end = nullptr;
  double value = std::strtod(text, &end);
  if (end == text) return false;
  while (*end == ' ' || *end == '\t' || *end == '\n') ++end;
  return *end == '\0' && std::isnan(value);
}

// Tcl objects need the library's subsystems, which the first interpreter
// starts; the unit tests reach these readers without any shell around them.
inline void tcl_ready() {
  static Tcl_Interp *interp = Tcl_CreateInterp();
  (void)interp;
}

class ObjectHold {
 public:
  explicit ObjectHold(Tcl_Obj *object) : object_(object) { Tcl_IncrRefCount(object_); }
  ~ObjectHold() { Tcl_DecrRefCount(object_); }
  ObjectHold(const ObjectHold &) = delete;
  ObjectHold &operator=(const ObjectHold &) = delete;
  Tcl_Obj *get() const { return object_; }

 private:
  Tcl_Obj *object_;
};

inline std::vector<Tcl_Obj *> list_elements(Tcl_Obj *object, const std::string &where) {
  int count = 0;
  Tcl_Obj **elements = nullptr;
  if (Tcl_ListObjGetElements(nullptr, object, &count, &elements) != TCL_OK)
    throw Error(where + ": not a well-formed Tcl list");
  return std::vector<Tcl_Obj *>(elements, elements + count);
}

// Line of each key path in a file ("clock", "arcs 2")
using KeyLines = std::map<std::string, int>;

// A dict read with messages that name the file and the key path, and the
// line of the key where the dict came from a file with lines
class DictView {
 public:
  DictView(Tcl_Obj *object, std::string source, std::string path, const KeyLines *lines = nullptr)
      : object_(object), source_(std::move(source)), path_(std::move(path)), lines_(lines) {
    int size = 0;
    if (Tcl_DictObjSize(nullptr, object_, &size) != TCL_OK)
      throw Error(where() + "not a well-formed Tcl dict");
  }

  const std::string &source() const { return source_; }

  // "file: key refinement worst cell_rise", and the same with ": " to go on
  std::string label(const std::string &key = "") const {
    std::string path = path_;
    if (!key.empty()) path += path.empty() ? key : " " + key;
    std::string at = source_ + line_of(path);
    return path.empty() ? at : at + ": key " + path;
  }
  std::string where(const std::string &key = "") const { return label(key) + ": "; }

  bool has(const std::string &key) const { return find(key) != nullptr; }

  Tcl_Obj *find(const std::string &key) const {
    ObjectHold name(Tcl_NewStringObj(key.c_str(), -1));
    Tcl_Obj *value = nullptr;
    if (Tcl_DictObjGet(nullptr, object_, name.get(), &value) != TCL_OK) return nullptr;
    return value;
  }

  Tcl_Obj *get(const std::string &key) const {
    Tcl_Obj *value = find(key);
    if (!value) throw Error(label(key) + " is missing");
    return value;
  }

  std::string text(const std::string &key) const {
    std::string value = Tcl_GetString(get(key));
    if (value.empty()) throw Error(where(key) + "empty");
    return value;
  }

  double number(const std::string &key) const { return to_number(get(key), where(key)); }

  std::vector<double> numbers(const std::string &key) const {
    std::vector<double> values;
    for (Tcl_Obj *element : list_elements(get(key), label(key)))
      values.push_back(to_number(element, where(key)));
    return values;
  }

  std::vector<std::string> words(const std::string &key) const {
    std::vector<std::string> values;
    for (Tcl_Obj *element : list_elements(get(key), label(key)))
      values.push_back(Tcl_GetString(element));
    return values;
  }

  DictView dict(const std::string &key) const {
    std::string path = path_.empty() ? key : path_ + " " + key;
    return DictView(get(key), source_, path, lines_);
  }

  std::vector<std::pair<std::string, Tcl_Obj *>> entries() const {
    std::vector<std::pair<std::string, Tcl_Obj *>> pairs;
    std::vector<Tcl_Obj *> elements = list_elements(object_, label());
    for (size_t i = 0; i + 1 < elements.size(); i += 2)
      pairs.emplace_back(Tcl_GetString(elements[i]), elements[i + 1]);
    return pairs;
  }

  static double to_number(Tcl_Obj *object, const std::string &where) {
    return finite(object, parsed(object, where), where);
  }

  // Tcl refuses NaN, which is let through here as a number that is not finite
  static double parsed(Tcl_Obj *object, const std::string &where) {
    double value = 0;
    if (Tcl_GetDoubleFromObj(nullptr, object, &value) == TCL_OK) return value;
    if (is_nan_text(Tcl_GetString(object))) return std::nan("");
    throw Error(where + "'" + Tcl_GetString(object) + "' is not a number");
  }

  static double finite(Tcl_Obj *object, double value, const std::string &where) {
    if (!std::isfinite(value)) throw ImpossibleResult(where + Tcl_GetString(object) + " is not finite");
    return value;
  }

 private:
  // ":12" for the longest leading part of the path that has a line
  std::string line_of(std::string path) const {
    if (!lines_) return "";
    while (!path.empty()) {
      auto found = lines_->find(path);
      if (found != lines_->end()) return ":" + std::to_string(found->second);
      size_t space = path.rfind(' ');
      path = space == std::string::npos ? "" : path.substr(0, space);
    }
    return "";
  }

  Tcl_Obj *object_;
  std::string source_;
  std::string path_;
  const KeyLines *lines_;
};

}  // namespace sneakpulse
