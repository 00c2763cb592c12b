// ----------------------------------------------------------------------------
// ext_file.cpp  Magic .ext and .res.ext readers
// ----------------------------------------------------------------------------
#include "rcnet/ext_file.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.h"
#include "common/text_file.h"

namespace sneakpulse {

namespace {

// ----------------------------------------------------------------------------
// Lines and fields
// ----------------------------------------------------------------------------
struct ExtLine {
  int number = 0;
  std::vector<std::string> fields;
};

std::string where(const std::string &path, int line) {
  return path + ":" + std::to_string(line);
}

// Magic's own rules (extflat/EFread.c, efReadLine): a line that starts with
// '#' is a comment, a trailing backslash joins the next line, and double
// quotes group a field and are dropped
std::vector<ExtLine> split_lines(const std::string &text) {
  std::vector<ExtLine> lines;
  std::istringstream stream(text);
  std::string physical;
  int number = 0;
  while (std::getline(stream, physical)) {
    ++number;
    int first = number;
    std::string logical = physical;
    while (!logical.empty() && logical.back() == '\\' && std::getline(stream, physical)) {
      ++number;
      logical.pop_back();
      logical += physical;
    }
    if (!logical.empty() && logical.back() == '\r') logical.pop_back();
    if (!logical.empty() && logical[0] == '#') continue;

    ExtLine line;
    line.number = first;
    size_t i = 0;
    while (i < logical.size()) {
      while (i < logical.size() && std::isspace(static_cast<unsigned char>(logical[i]))) ++i;
      if (i >= logical.size()) break;
      std::string field;
      bool quoted = false;
      while (i < logical.size()) {
        char c = logical[i];
        if (c == '"') {
          quoted = !quoted;
          ++i;
          continue;
        }
        if (!quoted && std::isspace(static_cast<unsigned char>(c))) break;
        field += c;
        ++i;
      }
      line.fields.push_back(field);
    }
    if (!line.fields.empty()) lines.push_back(line);
  }
  return lines;
}

class LineReader {
 public:
  LineReader(const std::string &path, const ExtLine &line) : path_(path), line_(line) {}

  const std::string &kind() const { return line_.fields[0]; }
  size_t size() const { return line_.fields.size(); }
  const std::string &text(size_t index) const { return line_.fields.at(index); }
  std::string at() const { return where(path_, line_.number); }

  void need(size_t count) const {
    if (line_.fields.size() < count)
      throw Error(at() + ": " + kind() + " line has " + std::to_string(line_.fields.size()) +
                  " fields, at least " + std::to_string(count) + " expected");
  }

  double number(size_t index) const {
    const std::string &field = line_.fields.at(index);
    errno = 0;
    char *end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (field.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
      throw Error(at() + ": field " + std::to_string(index + 1) + " of the " + kind() +
                  " line, '" + field + "', is not a number");
    return value;
  }

  long integer(size_t index) const {
    double value = number(index);
    if (value != std::floor(value))
      throw Error(at() + ": field " + std::to_string(index + 1) + " of the " + kind() +
                  " line, '" + line_.fields.at(index) + "', is not an integer");
    return static_cast<long>(value);
  }

  void numbers_from(size_t first) const {
    for (size_t i = first; i < line_.fields.size(); ++i) number(i);
  }

  int line() const { return line_.number; }

 private:
  const std::string &path_;
  const ExtLine &line_;
};

ExtScale read_scale(const LineReader &line) {
  line.need(4);
  ExtScale scale;
  scale.resistance = line.number(1);
  scale.capacitance = line.number(2);
  scale.length = line.number(3);
  if (!(scale.resistance > 0) || !(scale.capacitance > 0) || !(scale.length > 0))
    throw Error(line.at() + ": scale line must hold three positive numbers");
  return scale;
}

// The fewest fields of each line kind that Magic writes (extflat/EFread.c,
// keyTable), raised where a field that Magic reads lies further on
const std::map<std::string, size_t> &ext_kinds() {
  static const std::map<std::string, size_t> kinds = {
      {"abstract", 1},  {"adjust", 4},        {"attr", 8},     {"cap", 4},
      {"device", 7},    {"distance", 5},      {"equiv", 3},    {"fet", 12},
      {"merge", 3},     {"node", 7},          {"parameters", 2}, {"port", 8},
      {"primitive", 1}, {"resistclasses", 1}, {"scale", 4},    {"subcap", 3},
      {"substrate", 7}, {"tech", 2},          {"timestamp", 2}, {"use", 9},
      {"version", 2},   {"style", 2}};
  return kinds;
}

// What extresist writes (resis/ResPrint.c): rnode, resist and killnode
// lines, device lines whose terminals moved, and the scale line first
const std::map<std::string, size_t> &res_ext_kinds() {
  static const std::map<std::string, size_t> kinds = {
      {"scale", 4},  {"rnode", 7}, {"resist", 4}, {"killnode", 2},
      {"device", 7}, {"fet", 12},  {"attr", 8},   {"port", 8}};
  return kinds;
}

// Kinds whose field count is fixed; a field more is as garbled as one less
const std::set<std::string> &fixed_kinds() {
  static const std::set<std::string> kinds = {"cap",   "equiv", "port",      "use",      "resist", "rnode",
                                              "scale", "tech",  "timestamp", "killnode", "version", "style"};
  return kinds;
}

void check_kind(const LineReader &line, const std::map<std::string, size_t> &kinds,
                const std::string &file_kind) {
  auto found = kinds.find(line.kind());
  if (found == kinds.end())
    throw Error(line.at() + ": '" + line.kind() + "' is not a line kind of a " + file_kind +
                " file");
  line.need(found->second);
  if (fixed_kinds().count(line.kind()) && line.size() > found->second)
    throw Error(line.at() + ": " + line.kind() + " line has " + std::to_string(line.size()) + " fields, " +
                std::to_string(found->second) + " expected");
}

// Magic writes both files in hash order, and a cap line's two names in
// either order, so every list is sorted here and a cap line's names put in
// order, to make the nets, their sums and the SPEF the same from one
// extraction to the next.
std::pair<std::string, std::string> ordered(const std::string &first, const std::string &second) {
  return first < second ? std::make_pair(first, second) : std::make_pair(second, first);
}

void sort_pairs(std::vector<ExtPairLine> &pairs) {
  std::sort(pairs.begin(), pairs.end(), [](const ExtPairLine &a, const ExtPairLine &b) {
    auto key_a = ordered(a.first, a.second);
    auto key_b = ordered(b.first, b.second);
    if (key_a != key_b) return key_a < key_b;
    return a.capacitance_af < b.capacitance_af;
  });
}

void sort_lines(ExtFile &file) {
  for (ExtPairLine &cap : file.caps)
    if (cap.second < cap.first) std::swap(cap.first, cap.second);
  std::sort(file.nodes.begin(), file.nodes.end(),
            [](const ExtNodeLine &a, const ExtNodeLine &b) { return a.name < b.name; });
  std::sort(file.ports.begin(), file.ports.end(),
            [](const ExtPortLine &a, const ExtPortLine &b) {
              return std::tie(a.name, a.xl, a.yl, a.xh, a.yh, a.layer) <
                     std::tie(b.name, b.xl, b.yl, b.xh, b.yh, b.layer);
            });
  std::sort(file.uses.begin(), file.uses.end(),
            [](const ExtUseLine &a, const ExtUseLine &b) { return a.id < b.id; });
  sort_pairs(file.caps);
  sort_pairs(file.merges);
  sort_pairs(file.equivs);
}

void sort_lines(ResExtFile &file) {
  std::sort(file.rnodes.begin(), file.rnodes.end(), [](const ResNodeLine &a, const ResNodeLine &b) {
    if (a.name != b.name) return a.name < b.name;
    if (a.x != b.x) return a.x < b.x;
    return a.y < b.y;
  });
  std::sort(file.resistors.begin(), file.resistors.end(), [](const ResistorLine &a, const ResistorLine &b) {
    auto key_a = ordered(a.first, a.second);
    auto key_b = ordered(b.first, b.second);
    if (key_a != key_b) return key_a < key_b;
    return a.ohms < b.ohms;
  });
  std::sort(file.killnodes.begin(), file.killnodes.end());
}

}  // namespace

// ----------------------------------------------------------------------------
// .ext
// ----------------------------------------------------------------------------
ExtFile parse_ext_text(const std::string &text, const std::string &path) {
  ExtFile file;
  file.path = path;
  bool scaled = false;
  for (const ExtLine &raw : split_lines(text)) {
    LineReader line(path, raw);
    check_kind(line, ext_kinds(), ".ext");
    const std::string &kind = line.kind();

    if (kind == "scale") {
      if (scaled) throw Error(line.at() + ": a second scale line");
      file.scale = read_scale(line);
      scaled = true;
    } else if (kind == "tech") {
      file.tech = line.text(1);
    } else if (kind == "style") {
      file.style = line.text(1);
    } else if (kind == "abstract") {
      file.abstract = true;
    } else if (kind == "node" || kind == "substrate") {
      ExtNodeLine node;
      node.name = line.text(1);
      line.number(2);
      node.capacitance_af = line.number(3) * file.scale.capacitance;
      node.x = line.integer(4);
      node.y = line.integer(5);
      node.layer = line.text(6);
      node.substrate = kind == "substrate";
      node.line = line.line();
      if (node.substrate) {
        if (!file.substrate.empty()) throw Error(line.at() + ": a second substrate line");
        file.substrate = node.name;
      }
      // An odd field count leaves a trailing attribute list (EFread.c)
      size_t last = (line.size() - 7) % 2 ? line.size() - 1 : line.size();
      for (size_t i = 7; i < last; ++i) line.number(i);
      file.nodes.push_back(node);
    } else if (kind == "port") {
      ExtPortLine port;
      port.name = line.text(1);
      line.integer(2);
      port.xl = line.integer(3);
      port.yl = line.integer(4);
      port.xh = line.integer(5);
      port.yh = line.integer(6);
      port.layer = line.text(7);
      port.line = line.line();
      file.ports.push_back(port);
    } else if (kind == "use") {
      ExtUseLine use;
      use.cell = line.text(1);
      use.id = line.text(2);
      if (use.id.find('[') != std::string::npos)
        throw Error(line.at() + ": arrayed use '" + use.id + "' is not handled");
      for (int i = 0; i < 6; ++i) use.transform[i] = line.integer(3 + i);
      use.line = line.line();
      file.uses.push_back(use);
    } else if (kind == "cap" || kind == "merge" || kind == "equiv") {
      ExtPairLine pair;
      pair.first = line.text(1);
      pair.second = line.text(2);
      pair.line = line.line();
      if (kind == "cap") {
        pair.capacitance_af = line.number(3) * file.scale.capacitance;
        file.caps.push_back(pair);
      } else if (kind == "merge") {
        if (line.size() > 3) pair.capacitance_af = line.number(3) * file.scale.capacitance;
        line.numbers_from(4);
        file.merges.push_back(pair);
      } else {
        file.equivs.push_back(pair);
      }
    } else if (kind == "device" || kind == "fet") {
      ++file.devices;
    } else if (kind == "resistclasses") {
      line.numbers_from(1);
    }
  }
  if (!scaled) throw Error(path + ": no scale line");
  sort_lines(file);
  return file;
}

ExtFile read_ext_file(const std::string &path) {
  return parse_ext_text(read_text(path, ".ext file"), path);
}

// ----------------------------------------------------------------------------
// .res.ext
// ----------------------------------------------------------------------------
ResExtFile parse_res_ext_text(const std::string &text, const std::string &path) {
  ResExtFile file;
  file.path = path;
  bool scaled = false;
  for (const ExtLine &raw : split_lines(text)) {
    LineReader line(path, raw);
    check_kind(line, res_ext_kinds(), ".res.ext");
    const std::string &kind = line.kind();

    if (kind == "scale") {
      if (scaled) throw Error(line.at() + ": a second scale line");
      file.scale = read_scale(line);
      scaled = true;
    } else if (kind == "rnode") {
      if (!scaled) throw Error(line.at() + ": rnode line before the scale line");
      ResNodeLine node;
      node.name = line.text(1);
      line.number(2);
      node.capacitance_af = line.number(3) * file.scale.capacitance;
      node.x = line.integer(4);
      node.y = line.integer(5);
      line.number(6);
      node.line = line.line();
      file.rnodes.push_back(node);
    } else if (kind == "resist") {
      if (!scaled) throw Error(line.at() + ": resist line before the scale line");
      ResistorLine resistor;
      resistor.first = line.text(1);
      resistor.second = line.text(2);
      // Milliohms after rscale (EFread.c, RESISTOR)
      resistor.ohms = line.number(3) * file.scale.resistance / 1000.0;
      resistor.line = line.line();
      file.resistors.push_back(resistor);
    } else if (kind == "killnode") {
      file.killnodes.push_back(line.text(1));
    } else if (kind == "device" || kind == "fet") {
      ++file.devices;
    }
  }
  if (!scaled) throw Error(path + ": no scale line");
  sort_lines(file);
  return file;
}

ResExtFile read_res_ext_file(const std::string &path) {
  return parse_res_ext_text(read_text(path, ".res.ext file"), path);
}

// ----------------------------------------------------------------------------
// Length unit
// ----------------------------------------------------------------------------
// ext(5) gives lscale in centimicrons. sky130A's ngspice style sets lambda
// 1E6 in every variant but (si), so that ext2spice writes sizes in microns
// under the kit's .option scale 1E6; there lscale counts units of 1e-8 um.
double micron_per_unit(const ExtScale &scale, const std::string &style, const std::string &where) {
  if (style.rfind("ngspice(", 0) == 0 && style.back() == ')') {
    std::string variant = style.substr(8, style.size() - 9);
    if (variant == "si") return scale.length * 1e-2;
    if (variant.empty() || variant == "orig" || variant == "hrhc" || variant == "lrhc" ||
        variant == "hrlc" || variant == "lrlc")
      return scale.length * 1e-8;
  }
  throw Error(where + ": the length unit of extraction style '" + style + "' is not known");
}

// ----------------------------------------------------------------------------
// Name classes
// ----------------------------------------------------------------------------
// extresist's suffixes (resis/ResPrint.c)
std::string rnode_base(const std::string &name, const NameUnion &names) {
  if (names.has(name)) return name;
  size_t dot = name.rfind('.');
  if (dot == std::string::npos || dot + 2 > name.size()) return name;
  char kind = name[dot + 1];
  std::string digits = name.substr(dot + 2);
  bool numbered = (kind == 'n' || kind == 'r') && !digits.empty() &&
                  std::all_of(digits.begin(), digits.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
  if (!numbered) return name;
  std::string base = name.substr(0, dot);
  if (names.has(base)) return base;
  // extresist drops a trailing '#' or '!' before adding the suffix
  for (const char *mark : {"#", "!"})
    if (names.has(base + mark)) return base + mark;
  return name;
}

void NameUnion::add(const std::string &name) {
  if (!parent_.count(name)) parent_[name] = name;
}

std::string NameUnion::find(const std::string &name) const {
  auto found = parent_.find(name);
  if (found == parent_.end()) return name;
  std::string root = name;
  while (parent_.at(root) != root) root = parent_.at(root);
  std::string walk = name;
  while (parent_.at(walk) != root) {
    std::string next = parent_.at(walk);
    parent_[walk] = root;
    walk = next;
  }
  return root;
}

void NameUnion::join(const std::string &first, const std::string &second) {
  add(first);
  add(second);
  std::string a = find(first);
  std::string b = find(second);
  if (a == b) return;
  // The lesser name is the root, so that a class is named the same way
  // whatever order its lines came in
  if (b < a) std::swap(a, b);
  parent_[b] = a;
}

std::vector<std::string> NameUnion::members(const std::string &name) const {
  std::string root = find(name);
  std::vector<std::string> names;
  for (const auto &entry : parent_)
    if (find(entry.first) == root) names.push_back(entry.first);
  return names;
}

// ----------------------------------------------------------------------------
// Flattening
// ----------------------------------------------------------------------------
namespace {

struct Transform {
  double a = 1, b = 0, c = 0, d = 0, e = 1, f = 0;

  void apply(double x, double y, double &out_x, double &out_y) const {
    out_x = a * x + b * y + c;
    out_y = d * x + e * y + f;
  }

  // This transform applied after inner
  Transform after(const Transform &inner) const {
    Transform result;
    result.a = a * inner.a + b * inner.d;
    result.b = a * inner.b + b * inner.e;
    result.c = a * inner.c + b * inner.f + c;
    result.d = d * inner.a + e * inner.d;
    result.e = d * inner.b + e * inner.e;
    result.f = d * inner.c + e * inner.f + f;
    return result;
  }
};

class Flattener {
 public:
  explicit Flattener(const std::string &top_path) : folder_(std::filesystem::path(top_path).parent_path()) {}

  Extraction run(const std::string &top_path) {
    const ExtFile &top = file(top_path);
    result_.path = top_path;
    result_.style = top.style;
    result_.scale = top.scale;
    top_scale_ = top.scale;
    result_.micron_per_unit = micron_per_unit(top.scale, top.style, top_path);
    for (const ExtNodeLine &node : top.nodes) result_.top_nodes.insert(node.name);
    result_.substrate = top.substrate;
    std::vector<std::string> visiting;
    add(top, "", "", Transform{}, visiting);
    return result_;
  }

 private:
  const ExtFile &file(const std::string &path) {
    auto found = files_.find(path);
    if (found == files_.end()) found = files_.emplace(path, read_ext_file(path)).first;
    return found->second;
  }

  void add(const ExtFile &ext, const std::string &prefix, const std::string &cell_name,
           const Transform &to_top, std::vector<std::string> &visiting) {
    if (ext.scale.capacitance != top_scale_.capacitance ||
        ext.scale.resistance != top_scale_.resistance || ext.scale.length != top_scale_.length)
      throw Error(ext.path + ": scale differs from the top file's " + result_.path);
    visiting.push_back(ext.path);
    double unit = result_.micron_per_unit;
    bool top = prefix.empty();
    std::string instance = top ? "" : prefix.substr(0, prefix.size() - 1);
    std::string cell = top ? "" : cell_name;

    for (const ExtNodeLine &line : ext.nodes) {
      FlatNode node;
      node.name = prefix + line.name;
      node.capacitance_af = line.capacitance_af;
      to_top.apply(line.x, line.y, node.x, node.y);
      node.x *= unit;
      node.y *= unit;
      node.source = where(ext.path, line.line);
      node.instance = instance;
      node.cell = cell;
      result_.names.add(node.name);
      result_.nodes.push_back(node);
    }
    for (const ExtPortLine &line : ext.ports) {
      FlatRect rect;
      rect.name = prefix + line.name;
      double x1, y1, x2, y2;
      to_top.apply(line.xl, line.yl, x1, y1);
      to_top.apply(line.xh, line.yh, x2, y2);
      rect.xl = std::min(x1, x2) * unit;
      rect.xh = std::max(x1, x2) * unit;
      rect.yl = std::min(y1, y2) * unit;
      rect.yh = std::max(y1, y2) * unit;
      result_.names.add(rect.name);
      result_.ports.push_back(rect);
    }
    for (const ExtPairLine &line : ext.equivs) result_.names.join(prefix + line.first, prefix + line.second);
    for (const ExtPairLine &line : ext.merges) {
      result_.names.join(prefix + line.first, prefix + line.second);
      result_.merges.push_back({prefix + line.first, prefix + line.second, line.capacitance_af,
                                where(ext.path, line.line), top, instance, cell});
    }
    for (const ExtPairLine &line : ext.caps) {
      result_.names.add(prefix + line.first);
      result_.names.add(prefix + line.second);
      result_.caps.push_back({prefix + line.first, prefix + line.second, line.capacitance_af,
                              where(ext.path, line.line), top, instance, cell});
    }

    for (const ExtUseLine &use : ext.uses) {
      std::string child_path = (folder_ / (use.cell + ".ext")).string();
      for (const std::string &open : visiting)
        if (open == child_path) throw Error(where(ext.path, use.line) + ": use of " + use.cell + " loops");
      if (!std::filesystem::exists(child_path))
        throw Error(where(ext.path, use.line) + ": " + child_path + " of use " + use.id +
                    " is missing");
      Transform local;
      local.a = use.transform[0];
      local.b = use.transform[1];
      local.c = use.transform[2];
      local.d = use.transform[3];
      local.e = use.transform[4];
      local.f = use.transform[5];
      add(file(child_path), prefix + use.id + "/", use.cell, to_top.after(local), visiting);
    }
    visiting.pop_back();
  }

  std::filesystem::path folder_;
  std::map<std::string, ExtFile> files_;
  ExtScale top_scale_;
  Extraction result_;
};

}  // namespace

Extraction read_extraction(const std::string &top_path) {
  return Flattener(top_path).run(top_path);
}

}  // namespace sneakpulse
