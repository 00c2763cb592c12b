// ----------------------------------------------------------------------------
// build.cpp  RC nets from Magic's two extraction passes
// ----------------------------------------------------------------------------
#include "rcnet/build.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <limits>
#include <set>
#include <tuple>

#include "common/error.h"
#include "rcnet/netlist_check.h"

namespace sneakpulse {

GroundSource ground_source(const std::string &name) {
  if (name == "extresist") return GroundSource::extresist;
  if (name == "first_pass") return GroundSource::first_pass;
  throw Error("grounded-cap source '" + name + "' is neither extresist nor first_pass");
}

std::string ground_source_name(GroundSource source) {
  return source == GroundSource::extresist ? "extresist" : "first_pass";
}

double PinPart::grounded_sum_af() const {
  double sum = 0;
  for (const auto &entry : grounded_af) sum += entry.second;
  return sum;
}

double PinPart::coupling_sum_af() const {
  double sum = 0;
  for (const auto &entry : coupling_af) sum += entry.second;
  return sum;
}

const RcNet *NetSet::find(const std::string &name) const {
  for (const RcNet &net : nets)
    if (net.name == name) return &net;
  auto found = aggressors.find(name);
  return found == aggressors.end() ? nullptr : &found->second;
}

namespace {

// ----------------------------------------------------------------------------
// Names to DEF nets
// ----------------------------------------------------------------------------
// Each name class of an extraction is given the DEF net whose name, port or
// cell pins it holds. A class that holds none, or only a supply or special
// net, is no net: coupling to it is grounded.
class NetNames {
 public:
  NetNames(const Extraction &extraction, const DefDesign &def, const std::set<std::string> &chosen)
      : extraction_(extraction), def_(def), chosen_(chosen) {
    for (const auto &entry : def.nets) {
      const DefNet &net = entry.second;
      claim(net.name, net.name);
      for (const DefConnection &connection : net.connections)
        claim(connection.port() ? connection.pin : connection.instance + "/" + connection.pin, net.name);
    }
    for (const auto &entry : def.ports) claim(entry.first, entry.second.net);
  }

  std::string root(const std::string &name) const { return extraction_.names.find(name); }

  // The signal net of the name's class, or empty
  std::string net_of(const std::string &name) const {
    std::string class_root = root(name);
    auto found = nets_.find(class_root);
    if (found == nets_.end()) return "";
    if (found->second.size() > 1) {
      bool involved = false;
      for (const std::string &net : found->second) involved = involved || chosen_.count(net);
      if (involved) {
        std::string list;
        for (const std::string &net : found->second) list += (list.empty() ? "" : ", ") + net;
        throw Error("connectivity: nets " + list + " are one node in " + extraction_.path);
      }
      return "";
    }
    const std::string &net = *found->second.begin();
    return def_.is_signal_net(net) ? net : "";
  }

 private:
  void claim(const std::string &name, const std::string &net) {
    if (extraction_.names.has(name)) nets_[root(name)].insert(net);
  }

  const Extraction &extraction_;
  const DefDesign &def_;
  const std::set<std::string> &chosen_;
  std::map<std::string, std::set<std::string>> nets_;
};

std::string spef_direction(const std::string &direction, const std::string &what) {
  if (direction == "INPUT") return "I";
  if (direction == "OUTPUT") return "O";
  if (direction == "INOUT") return "B";
  throw Error(what + " has direction '" + direction + "', not INPUT, OUTPUT or INOUT");
}

// Driver and sinks of a DEF net. The one cell output pin drives, else the
// one input port, and every other connection is a sink.
void find_pins(const DefNet &def_net, const DefDesign &def, const LefDirections &lef, RcNet &net) {
  std::vector<RcPin> pins;
  for (const DefConnection &connection : def_net.connections) {
    RcPin pin;
    if (connection.port()) {
      auto port = def.ports.find(connection.pin);
      if (port == def.ports.end())
        throw Error(def.path + ": net " + def_net.name + " names pin " + connection.pin + ", which PINS lacks");
      pin.port = true;
      pin.pin = connection.pin;
      pin.direction = spef_direction(port->second.direction, "port " + pin.pin);
    } else {
      auto component = def.components.find(connection.instance);
      if (component == def.components.end())
        throw Error(def.path + ": net " + def_net.name + " names instance " + connection.instance +
                    ", which COMPONENTS lacks");
      pin.instance = connection.instance;
      pin.pin = connection.pin;
      pin.cell = component->second;
      std::string direction = lef.direction(pin.cell, pin.pin);
      if (direction.empty())
        throw Error("LEF gives no direction of pin " + pin.pin + " of " + pin.cell + " (" +
                    pin.instance + " on net " + def_net.name + ")");
      pin.direction = spef_direction(direction, "pin " + pin.name());
    }
    pin.node = net.find_node(pin.name());
    pins.push_back(pin);
  }

  std::vector<size_t> outputs, inputs;
  for (size_t i = 0; i < pins.size(); ++i) {
    if (!pins[i].port && pins[i].direction != "I") outputs.push_back(i);
    if (pins[i].port && pins[i].direction != "O") inputs.push_back(i);
  }
  const std::vector<size_t> &drivers = outputs.empty() ? inputs : outputs;
  if (drivers.size() != 1) {
    std::string list;
    for (size_t i : drivers) list += (list.empty() ? "" : ", ") + pins[i].name();
    net.driver_problem = drivers.empty() ? "net " + net.name + " has no driver"
                                         : "net " + net.name + " has " + std::to_string(drivers.size()) +
                                               " drivers (" + list + ")";
    net.sinks = pins;
    return;
  }
  net.driver = pins[drivers.front()];
  for (size_t i = 0; i < pins.size(); ++i)
    if (i != drivers.front()) net.sinks.push_back(pins[i]);
}

// ----------------------------------------------------------------------------
// Shapes and node weights
// ----------------------------------------------------------------------------
Shapes net_shapes(const RcNet &net) {
  Shapes shapes;
  for (const RcResistor &resistor : net.resistors) {
    Segment segment;
    net.segment(resistor, segment.from, segment.to);
    shapes.segments.push_back(segment);
  }
  for (const RcNode &node : net.nodes)
    for (const Point &point : node.locations) shapes.segments.push_back({point, point});
  return shapes;
}

Shapes node_shapes(const RcNet &net, int node) {
  Shapes shapes;
  for (const RcResistor &resistor : net.resistors)
    if (resistor.first == node || resistor.second == node) {
      Segment segment;
      net.segment(resistor, segment.from, segment.to);
      shapes.segments.push_back(segment);
    }
  for (const Point &point : net.nodes[node].locations) shapes.segments.push_back({point, point});
  return shapes;
}

// Port rectangles and node points of every name of a class
Shapes class_shapes(const Extraction &extraction, const NetNames &names, const std::string &class_root) {
  Shapes shapes;
  for (const FlatRect &port : extraction.ports)
    if (names.root(port.name) == class_root) shapes.rects.push_back({port.xl, port.yl, port.xh, port.yh});
  for (const FlatNode &node : extraction.nodes)
    if (names.root(node.name) == class_root) shapes.rects.push_back({node.x, node.y, node.x, node.y});
  return shapes;
}

Shapes def_net_shapes(const Extraction &extraction, const NetNames &names, const std::string &net) {
  Shapes shapes;
  for (const FlatRect &port : extraction.ports)
    if (names.net_of(port.name) == net) shapes.rects.push_back({port.xl, port.yl, port.xh, port.yh});
  for (const FlatNode &node : extraction.nodes)
    if (names.net_of(node.name) == net) shapes.rects.push_back({node.x, node.y, node.x, node.y});
  return shapes;
}

std::vector<double> normalised(std::vector<double> weights) {
  double sum = 0;
  for (double weight : weights) sum += weight;
  if (sum <= 0) return {};
  for (double &weight : weights) weight /= sum;
  return weights;
}

std::vector<double> one_node(const RcNet &net, int node) {
  std::vector<double> weights(net.nodes.size(), 0.0);
  weights.at(node) = 1.0;
  return weights;
}

// Half the length of each resistor within the halo goes to each of its nodes
std::vector<double> carried_within(const RcNet &net, const Shapes &shapes, double halo) {
  std::vector<double> weights(net.nodes.size(), 0.0);
  for (const RcResistor &resistor : net.resistors) {
    Segment segment;
    net.segment(resistor, segment.from, segment.to);
    double length = length_within(segment, shapes, halo);
    weights[resistor.first] += 0.5 * length;
    weights[resistor.second] += 0.5 * length;
  }
  return weights;
}

std::vector<double> carried(const RcNet &net) {
  std::vector<double> weights(net.nodes.size(), 0.0);
  for (const RcResistor &resistor : net.resistors) {
    Point from, to;
    net.segment(resistor, from, to);
    double length = std::hypot(to.x - from.x, to.y - from.y);
    weights[resistor.first] += 0.5 * length;
    weights[resistor.second] += 0.5 * length;
  }
  return weights;
}

// Spread by the whole length each node carries; a net with no length puts
// everything on its driver, or its first node
std::vector<double> by_length(const RcNet &net) {
  std::vector<double> weights = normalised(carried(net));
  if (!weights.empty()) return weights;
  return one_node(net, net.driver.node >= 0 ? net.driver.node : 0);
}

// Of two nodes equally near, the one that carries more wire is taken, so that
// the choice does not hang on the order of Magic's lines
int nearest_node(const RcNet &net, const Shapes &shapes) {
  constexpr double kSameDistanceUm = 1e-9;
  std::vector<double> lengths = carried(net);
  int best = 0;
  double best_distance = std::numeric_limits<double>::infinity();
  for (size_t i = 0; i < net.nodes.size(); ++i)
    for (const Point &point : net.nodes[i].locations) {
      double gap = distance(point, shapes);
      bool nearer = gap < best_distance - kSameDistanceUm;
      bool as_near = std::fabs(gap - best_distance) <= kSameDistanceUm;
      if (nearer || (as_near && lengths[i] > lengths[best])) {
        best_distance = std::min(gap, best_distance);
        best = static_cast<int>(i);
      }
    }
  return best;
}

// Share of each node of a net in one cap line whose end on this net is
// side_name and whose other end lies on the given shapes. A line of a
// cell's own file goes whole to the pin it names. The top file names a
// joined net by any of its names, often a cell pin, so its lines are placed
// by the shapes alone.
std::vector<double> side_weights(const RcNet &net, const std::string &side_name, const Shapes &other,
                                 double halo, bool own) {
  int named = own ? net.find_node(side_name) : -1;
  if (named >= 0 && net.nodes[named].kind == NodeKind::pin) return one_node(net, named);
  if (other.empty()) return by_length(net);
  std::vector<double> weights = normalised(carried_within(net, other, halo));
  if (!weights.empty()) return weights;
  // Coupling through an overlap or a crossing
  return one_node(net, nearest_node(net, other));
}

// ----------------------------------------------------------------------------
// The build
// ----------------------------------------------------------------------------
class Builder {
 public:
  Builder(const ExtractionInputs &inputs, const NetSources &sources)
      : inputs_(inputs), sources_(sources), chosen_(sources.nets.begin(), sources.nets.end()),
        names1_(inputs.pass1, inputs.def, chosen_), names2_(inputs.pass2, inputs.def, chosen_) {}

  NetSet run() {
    NetSet set;
    set.design = inputs_.def.name;
    set.sources = sources_;
    if (sources_.nets.empty()) throw Error("no net chosen");
    if (!(sources_.halo_um > 0)) throw Error("the halo must be positive");

    if (chosen_.size() != sources_.nets.size()) throw Error("a net is chosen twice");
    for (const std::string &name : sources_.nets) {
      if (!inputs_.def.net(name)) throw Error(inputs_.def.path + " has no net " + name);
      if (!inputs_.def.is_signal_net(name)) throw Error("net " + name + " is a supply or special net");
    }
    std::map<std::string, RcNet> networks = build_networks(inputs_, sources_.nets);
    for (const std::string &name : sources_.nets)
      if (!networks.count(name)) throw Error(inputs_.res.path + " holds no resistor network of net " + name);
    networks_ = std::move(networks);

    for (const std::string &name : sources_.nets) assign_ground(networks_.at(name));
    place_caps();
    for (const std::string &name : sources_.nets) {
      RcNet &net = networks_.at(name);
      merge_couplings(net);
      set.references[name] = reference(net);
      set.nets.push_back(net);
      for (auto &entry : pin_parts_[name]) set.pin_parts[name].push_back(entry.second);
    }
    for (auto &entry : networks_)
      if (!chosen_.count(entry.first)) set.aggressors.emplace(entry.first, std::move(entry.second));
    return set;
  }

 private:
  // --------------------------------------------------------------------------
  // Grounded caps
  // --------------------------------------------------------------------------
  // The one place that decides where a net's grounded capacitance comes from
  void assign_ground(RcNet &net) {
    if (sources_.ground == GroundSource::extresist) {
      // extresist adds every cap line that names the node it splits to that
      // node's capacitance (resis/ResReadExt.c, ResReadCapacitor), so that
      // much is taken back off, spread as the rnode caps are. The node split
      // is the one whose name its new rnodes carry with ".nK" added: the top
      // node, or in black-box mode the first cell pin.
      std::set<std::string> split;
      for (const RcNode &node : net.nodes) {
        std::string base = rnode_base(node.name, inputs_.pass2.names);
        if (base != node.name) split.insert(base);
      }
      if (split.empty())
        for (const RcNode &node : net.nodes)
          if (inputs_.pass2.top_nodes.count(node.name)) split.insert(node.name);
      double moved = 0;
      for (const FlatPair &cap : inputs_.pass2.caps) {
        if (!cap.top) continue;
        for (const std::string *end : {&cap.first, &cap.second})
          if (split.count(*end)) moved += cap.capacitance_af;
      }
      double extracted = 0;
      for (const RcNode &node : net.nodes) extracted += node.extracted_af;
      std::vector<double> share;
      if (extracted != 0)
        for (const RcNode &node : net.nodes) share.push_back(node.extracted_af / extracted);
      else
        share = by_length(net);
      for (size_t i = 0; i < net.nodes.size(); ++i)
        net.nodes[i].ground_af = net.nodes[i].extracted_af - moved * share[i];
      return;
    }

    // A cell's own node is its pin's part; a pin node of the network takes
    // it whole, and the rest of the flat node, with the pins that the network
    // lacks, is spread by length
    std::vector<double> spread = by_length(net);
    double rest = flat_node_af(net.name);
    double rest_pin = 0;
    for (const FlatNode &node : inputs_.pass1.nodes) {
      if (names1_.net_of(node.name) != net.name) continue;
      if (node.instance.empty()) continue;
      PinPart &part = pin_part(net.name, node.name, node.instance, node.cell);
      part.node_af += node.capacitance_af;
      part.source = node.source;
      int named = net.find_node(node.name);
      if (named >= 0 && net.nodes[named].kind == NodeKind::pin) {
        net.nodes[named].ground_af += node.capacitance_af;
        net.nodes[named].pin_af += node.capacitance_af;
        rest -= node.capacitance_af;
      } else {
        rest_pin += node.capacitance_af;
      }
    }
    for (size_t i = 0; i < net.nodes.size(); ++i) {
      net.nodes[i].ground_af += rest * spread[i];
      net.nodes[i].pin_af += rest_pin * spread[i];
    }
  }

  // The flat extraction's node of a net, found by its name or a name that an
  // equiv line joins to it
  double flat_node_af(const std::string &net) {
    if (flat_sums_.empty()) {
      for (const ExtNodeLine &node : inputs_.flat.nodes) flat_names_.add(node.name);
      for (const ExtPairLine &equiv : inputs_.flat.equivs) flat_names_.join(equiv.first, equiv.second);
      for (const ExtNodeLine &node : inputs_.flat.nodes)
        flat_sums_[flat_names_.find(node.name)] += node.capacitance_af;
    }
    auto found = flat_sums_.find(flat_names_.find(net));
    if (!flat_names_.has(net) || found == flat_sums_.end())
      throw Error(inputs_.flat.path + " has no node of net " + net);
    return found->second;
  }

  // --------------------------------------------------------------------------
  // Pin parts
  // --------------------------------------------------------------------------
  PinPart &pin_part(const std::string &net, const std::string &name, const std::string &instance,
                    const std::string &cell) {
    std::map<std::string, PinPart> &parts = pin_parts_[net];
    auto found = parts.find(name);
    if (found != parts.end()) return found->second;
    PinPart part;
    part.instance = instance;
    part.pin = name.substr(instance.size() + 1);
    part.cell = cell;
    return parts.emplace(name, part).first->second;
  }

  static std::string local_name(const FlatPair &cap, const std::string &name) {
    return name.substr(cap.instance.size() + 1);
  }

  // --------------------------------------------------------------------------
  // Coupling caps
  // --------------------------------------------------------------------------
  RcNet *network(const std::string &name) {
    auto found = networks_.find(name);
    return found == networks_.end() ? nullptr : &found->second;
  }

  const Shapes &shapes_of_net(const std::string &name) {
    auto found = net_shapes_.find(name);
    if (found != net_shapes_.end()) return found->second;
    RcNet *net = network(name);
    Shapes shapes = net ? net_shapes(*net) : def_net_shapes(inputs_.pass1, names1_, name);
    return net_shapes_.emplace(name, shapes).first->second;
  }

  const Shapes &shapes_of_class(const std::string &class_root) {
    auto found = class_shapes_.find(class_root);
    if (found != class_shapes_.end()) return found->second;
    return class_shapes_.emplace(class_root, class_shapes(inputs_.pass1, names1_, class_root)).first->second;
  }

  // A node of an aggressor that has no resistor network: its driver, else
  // its first connection
  RcPin aggressor_pin(const std::string &name) {
    const DefNet *def_net = inputs_.def.net(name);
    RcNet probe;
    probe.name = name;
    find_pins(*def_net, inputs_.def, inputs_.lef, probe);
    if (probe.driver_problem.empty()) return probe.driver;
    if (!probe.sinks.empty()) return probe.sinks.front();
    throw Error("net " + name + " has no connection to take a coupling cap");
  }

  void add_pair(const std::string &victim, const std::string &victim_side, const std::string &aggressor,
                const std::string &aggressor_side, double capacitance, bool same_instance) {
    RcNet &victim_net = networks_.at(victim);
    RcNet *aggressor_net = network(aggressor);
    std::vector<double> victim_weights =
        side_weights(victim_net, victim_side, shapes_of_net(aggressor), sources_.halo_um, same_instance);
    bool mirror = aggressor_net && chosen_.count(aggressor);
    RcPin fallback;
    if (!aggressor_net) fallback = aggressor_pin(aggressor);

    for (size_t v = 0; v < victim_weights.size(); ++v) {
      if (victim_weights[v] == 0) continue;
      double share = capacitance * victim_weights[v];
      if (!aggressor_net) {
        RcCoupling coupling;
        coupling.node = static_cast<int>(v);
        coupling.aggressor = aggressor;
        coupling.aggressor_pin = fallback;
        coupling.capacitance_af = share;
        coupling.same_instance = same_instance;
        victim_net.couplings.push_back(coupling);
        continue;
      }
      std::vector<double> aggressor_weights = side_weights(
          *aggressor_net, aggressor_side, node_shapes(victim_net, static_cast<int>(v)), sources_.halo_um,
          same_instance);
      for (size_t a = 0; a < aggressor_weights.size(); ++a) {
        if (aggressor_weights[a] == 0) continue;
        double part = share * aggressor_weights[a];
        victim_net.couplings.push_back({static_cast<int>(v), aggressor, static_cast<int>(a), {}, part, same_instance});
        if (mirror)
          aggressor_net->couplings.push_back(
              {static_cast<int>(a), victim, static_cast<int>(v), {}, part, same_instance});
      }
    }
  }

  void add_grounded(const std::string &net_name, const std::string &side, const std::string &other_name,
                    double capacitance, bool pin_part) {
    RcNet &net = networks_.at(net_name);
    std::vector<double> weights =
        side_weights(net, side, shapes_of_class(names1_.root(other_name)), sources_.halo_um, pin_part);
    for (size_t i = 0; i < weights.size(); ++i) {
      net.nodes[i].ground_af += capacitance * weights[i];
      if (pin_part) net.nodes[i].pin_af += capacitance * weights[i];
    }
  }

  // A cell's own cap line to a supply or a pin of no net, booked to the pin
  // part of its chosen end
  void record_grounded(const FlatPair &cap, const std::string &first, const std::string &second) {
    bool first_end = chosen_.count(first) > 0;
    const std::string &name = first_end ? cap.first : cap.second;
    const std::string &other = first_end ? cap.second : cap.first;
    pin_part(first_end ? first : second, name, cap.instance, cap.cell).grounded_af[local_name(cap, other)] +=
        cap.capacitance_af;
  }

  // A same-instance pin coupling, a cell's own line between two of its pins
  // on signal nets, booked to each chosen end
  void record_same_instance(const FlatPair &cap, const std::string &first, const std::string &second) {
    for (int end = 0; end < 2; ++end) {
      const std::string &net = end == 0 ? first : second;
      if (!chosen_.count(net)) continue;
      const std::string &name = end == 0 ? cap.first : cap.second;
      const std::string &other = end == 0 ? cap.second : cap.first;
      pin_part(net, name, cap.instance, cap.cell).coupling_af[local_name(cap, other)] += cap.capacitance_af;
    }
  }

  size_t rank(const std::string &net) const {
    return static_cast<size_t>(std::find(sources_.nets.begin(), sources_.nets.end(), net) - sources_.nets.begin());
  }

  // Every cap line of pass 1 that touches a chosen net, placed once
  void place_caps() {
    for (const FlatPair &cap : inputs_.pass1.caps) {
      std::string first = names1_.net_of(cap.first);
      std::string second = names1_.net_of(cap.second);
      bool same_net = names1_.root(cap.first) == names1_.root(cap.second) || (!first.empty() && first == second);
      if (same_net) {
        if (!cap.top && chosen_.count(first)) {
          pin_part(first, cap.first, cap.instance, cap.cell).same_net_af[local_name(cap, cap.second)] +=
              cap.capacitance_af;
          pin_part(first, cap.second, cap.instance, cap.cell).same_net_af[local_name(cap, cap.first)] +=
              cap.capacitance_af;
        }
        continue;
      }
      bool first_chosen = chosen_.count(first) > 0;
      bool second_chosen = chosen_.count(second) > 0;
      if (!first_chosen && !second_chosen) continue;

      // A line of a cell's own file is held by the cell's extraction. The
      // top file names a joined net by any one of its names, often a cell
      // pin, so its lines are never taken as a cell's own.
      bool own = !cap.top;
      if (!first.empty() && !second.empty()) {
        // Between two chosen nets the placement starts on the one chosen first
        if (first_chosen && second_chosen && rank(second) < rank(first))
          add_pair(second, cap.second, first, cap.first, cap.capacitance_af, own);
        else if (first_chosen)
          add_pair(first, cap.first, second, cap.second, cap.capacitance_af, own);
        else
          add_pair(second, cap.second, first, cap.first, cap.capacitance_af, own);
        if (own) record_same_instance(cap, first, second);
      } else {
        if (first_chosen)
          add_grounded(first, cap.first, cap.second, cap.capacitance_af, own);
        else
          add_grounded(second, cap.second, cap.first, cap.capacitance_af, own);
        if (own) record_grounded(cap, first, second);
      }
    }
  }

  static void merge_couplings(RcNet &net) {
    using Key = std::tuple<int, std::string, int, std::string, bool>;
    std::map<Key, double> sums;
    std::map<Key, RcCoupling> first;
    std::vector<Key> order;
    for (const RcCoupling &coupling : net.couplings) {
      Key key = std::make_tuple(coupling.node, coupling.aggressor, coupling.aggressor_node,
                                coupling.aggressor_pin.name(), coupling.same_instance);
      if (!sums.count(key)) {
        order.push_back(key);
        first[key] = coupling;
      }
      sums[key] += coupling.capacitance_af;
    }
    net.couplings.clear();
    for (const auto &key : order) {
      RcCoupling coupling = first[key];
      coupling.capacitance_af = sums[key];
      net.couplings.push_back(coupling);
    }
    // Magic's cap lines between two cells' pins can be negative, as overlap
    // corrections; a cell's own lines are folded apart from the top file's
    fold_negative_couplings(net, true, false);
  }

  // --------------------------------------------------------------------------
  // Magic's figures
  // --------------------------------------------------------------------------
  NetReference reference(const RcNet &net) {
    NetReference reference;
    reference.node_af = flat_node_af(net.name);
    for (const FlatNode &node : inputs_.pass1.nodes)
      if (names1_.net_of(node.name) == net.name) reference.hierarchical_af += node.capacitance_af;
    for (const FlatPair &merge : inputs_.pass1.merges)
      if (names1_.net_of(merge.first) == net.name) reference.hierarchical_af += merge.capacitance_af;
    for (const FlatPair &cap : inputs_.pass1.caps) {
      if (names1_.root(cap.first) == names1_.root(cap.second)) continue;
      std::string first = names1_.net_of(cap.first);
      std::string second = names1_.net_of(cap.second);
      if (first == second) continue;
      std::string other;
      if (first == net.name)
        other = second;
      else if (second == net.name)
        other = first;
      else
        continue;
      ++reference.cap_lines;
      if (other.empty())
        reference.grounded_coupling_af += cap.capacitance_af;
      else
        reference.coupling_af[other] += cap.capacitance_af;
    }
    reference.ground_af = reference.node_af + reference.grounded_coupling_af;

    std::set<std::string> rnodes;
    for (const ResNodeLine &rnode : inputs_.res.rnodes)
      if (names2_.net_of(rnode_base(rnode.name, inputs_.pass2.names)) == net.name) rnodes.insert(rnode.name);
    for (const ResistorLine &resistor : inputs_.res.resistors)
      if (rnodes.count(resistor.first) && rnodes.count(resistor.second)) reference.resistance_ohms += resistor.ohms;
    return reference;
  }

  const ExtractionInputs &inputs_;
  const NetSources &sources_;
  std::set<std::string> chosen_;
  NetNames names1_;
  NetNames names2_;
  std::map<std::string, RcNet> networks_;
  std::map<std::string, std::map<std::string, PinPart>> pin_parts_;
  NameUnion flat_names_;
  std::map<std::string, double> flat_sums_;
  std::map<std::string, Shapes> net_shapes_;
  std::map<std::string, Shapes> class_shapes_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Networks
// ----------------------------------------------------------------------------
std::map<std::string, RcNet> build_networks(const ExtractionInputs &inputs,
                                            const std::vector<std::string> &chosen) {
  std::set<std::string> chosen_set(chosen.begin(), chosen.end());
  NetNames names(inputs.pass2, inputs.def, chosen_set);
  double unit = inputs.pass2.micron_per_unit;
  const ExtScale &scale = inputs.res.scale;
  const ExtScale &pass2 = inputs.pass2.scale;
  if (scale.length != pass2.length || scale.capacitance != pass2.capacitance ||
      scale.resistance != pass2.resistance)
    throw Error(inputs.res.path + ": scale line differs from that of " + inputs.pass2.path);

  // Nodes, one per rnode name
  std::map<std::string, RcNet> networks;
  std::map<std::string, std::string> net_of_rnode;
  for (const ResNodeLine &rnode : inputs.res.rnodes) {
    std::string net_name = names.net_of(rnode_base(rnode.name, inputs.pass2.names));
    if (net_name.empty()) continue;
    auto previous = net_of_rnode.find(rnode.name);
    if (previous != net_of_rnode.end() && previous->second != net_name)
      throw Error(inputs.res.path + ":" + std::to_string(rnode.line) + ": rnode " + rnode.name +
                  " is on nets " + previous->second + " and " + net_name);
    net_of_rnode[rnode.name] = net_name;
    RcNet &net = networks[net_name];
    net.name = net_name;
    int index = net.find_node(rnode.name);
    if (index < 0) {
      RcNode node;
      node.name = rnode.name;
      net.nodes.push_back(node);
      index = static_cast<int>(net.nodes.size()) - 1;
    }
    RcNode &node = net.nodes[index];
    node.locations.push_back({rnode.x * unit, rnode.y * unit});
    node.extracted_af += rnode.capacitance_af;
  }

  // Resistors. One from a node to itself is dropped and counted, and one
  // between two rnodes of no DEF net is of no interest.
  std::set<std::string> defined;
  for (const ResNodeLine &rnode : inputs.res.rnodes) defined.insert(rnode.name);
  for (const ResistorLine &resistor : inputs.res.resistors) {
    std::string at = inputs.res.path + ":" + std::to_string(resistor.line);
    for (const std::string *end : {&resistor.first, &resistor.second})
      if (!defined.count(*end)) throw Error(at + ": resist line names " + *end + ", which no rnode line defines");
    auto first = net_of_rnode.find(resistor.first);
    auto second = net_of_rnode.find(resistor.second);
    bool first_known = first != net_of_rnode.end();
    bool second_known = second != net_of_rnode.end();
    if (!first_known && !second_known) continue;
    if (!first_known || !second_known || first->second != second->second)
      throw Error(at + ": resist line joins " + resistor.first + " and " + resistor.second +
                  ", which are not rnodes of one net");
    RcNet &net = networks.at(first->second);
    int a = net.find_node(resistor.first);
    int b = net.find_node(resistor.second);
    if (a == b) {
      ++net.self_resistors;
      net.self_resistance_ohms += resistor.ohms;
      continue;
    }
    net.resistors.push_back({a, b, resistor.ohms});
  }

  // Node kinds, driver and sinks
  for (auto &entry : networks) {
    RcNet &net = entry.second;
    const DefNet *def_net = inputs.def.net(net.name);
    for (const DefConnection &connection : def_net->connections) {
      std::string name = connection.port() ? connection.pin : connection.instance + "/" + connection.pin;
      int index = net.find_node(name);
      if (index < 0) continue;
      net.nodes[index].kind = connection.port() ? NodeKind::port : NodeKind::pin;
      net.nodes[index].instance = connection.port() ? "" : connection.instance;
      net.nodes[index].pin = connection.pin;
    }
    find_pins(*def_net, inputs.def, inputs.lef, net);
  }
  return networks;
}

// ----------------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------------
NetSet build_nets(const ExtractionInputs &inputs, const NetSources &sources) {
  return Builder(inputs, sources).run();
}

NetSet build_nets(const NetSources &sources) {
  ExtractionInputs inputs;
  inputs.pass1 = read_extraction(sources.pass1);
  if (sources.flat.empty()) throw Error("no flat extraction of the block given");
  inputs.flat = read_ext_file(sources.flat);
  inputs.pass2 = read_extraction(sources.pass2);
  inputs.res = read_res_ext_file(sources.res);
  if (!sources.pass1_netlist.empty()) check_netlist(inputs.pass1, read_magic_netlist(sources.pass1_netlist));
  if (!sources.flat_netlist.empty()) check_netlist(inputs.flat, read_magic_netlist(sources.flat_netlist));
  if (!sources.pass2_netlist.empty())
    check_netlist(inputs.pass2, inputs.res, read_magic_netlist(sources.pass2_netlist));
  inputs.def = read_def(sources.def);
  inputs.lef = read_lef_directions(sources.lefs);
  return build_nets(inputs, sources);
}

}  // namespace sneakpulse
