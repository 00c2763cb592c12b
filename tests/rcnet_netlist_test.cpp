// ----------------------------------------------------------------------------
// rcnet_netlist_test.cpp  extraction files against Magic's netlist
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "rcnet/netlist_check.h"
#include "rcnet_cases.h"

using namespace sneakpulse;

namespace {

NetSources with_netlists(const std::string &folder) {
  NetSources sources = two_wire_sources(folder);
  sources.flat = folder + "/flat/two_wire.ext";
  sources.pass1_netlist = folder + "/pass1/two_wire.spice";
  sources.flat_netlist = folder + "/flat/two_wire.spice";
  sources.pass2_netlist = folder + "/pass2/two_wire.spice";
  return sources;
}

// The first half of the file's lines, cut at a line boundary
void cut_in_half(const std::string &path) {
  std::string text = file_text(path);
  size_t lines = 0;
  for (char c : text) lines += c == '\n';
  size_t end = 0;
  for (size_t kept = 0; kept < lines / 2; ++kept) end = text.find('\n', end) + 1;
  write_text(path, text.substr(0, end));
}

// One flat cell: nodes a and b over the substrate, one cap between them
std::string flat_text(double cap_af, double a_af = 100, double b_af = 50) {
  char text[512];
  std::snprintf(text, sizeof text,
                "tech sky130A\nstyle ngspice()\nscale 1000 1 500000\n"
                "node \"a\" 0 %.9g 0 0 m1\nnode \"b\" 0 %.9g 10 0 m1\n"
                "substrate \"VSUBS\" 0 0 0 0 space\ncap \"a\" \"b\" %.9g\n",
                a_af, b_af, cap_af);
  return text;
}

std::string netlist_text(const std::string &coupling = "0.01f") {
  return "* NGSPICE file created from case.ext - technology: sky130A\n\n"
         "C0 a b " + coupling + "\nC1 a VSUBS 0.1f\nC2 b VSUBS 0.05f\n";
}

void check_flat(const std::string &ext, const std::string &netlist) {
  check_netlist(parse_ext_text(ext, "flat/case.ext"), parse_magic_netlist(netlist, "flat/case.spice"));
}

}  // namespace

// ----------------------------------------------------------------------------
// Printed values
// ----------------------------------------------------------------------------
TEST(RcNetNetlist, ValuesAndBoundsAsExt2spicePrintsThem) {
  MagicNetlist netlist = parse_magic_netlist(
      "* header\n"
      "C0 a b 0.00399f\n"
      "C1 a VSS 0\n"
      "C2 b VSS 0.12696p\n"
      "C3 a c 21.6784f $ **FLOATING\n"
      "R0 a a.n0 9.3005\n"
      "R1 a.n0 a.n1 1e-05\n",
      "case.spice");
  ASSERT_EQ(netlist.capacitors.size(), 4u);
  EXPECT_NEAR(netlist.capacitors[0].value, 3.99, 1e-9);
  EXPECT_NEAR(netlist.capacitors[0].bound, 0.01, 1e-12);
  EXPECT_EQ(netlist.capacitors[1].value, 0);
  EXPECT_EQ(netlist.capacitors[1].bound, kNetlistZeroAf);
  EXPECT_NEAR(netlist.capacitors[2].value, 126960, 1e-6);
  EXPECT_NEAR(netlist.capacitors[2].bound, 10, 1e-9);
  EXPECT_NEAR(netlist.capacitors[3].value, 21678.4, 1e-6);
  EXPECT_EQ(netlist.capacitors[3].line, 5);
  ASSERT_EQ(netlist.resistors.size(), 2u);
  EXPECT_NEAR(netlist.resistors[0].value, 9.3005, 1e-12);
  EXPECT_NEAR(netlist.resistors[0].bound, 0.5e-5 + kNetlistResistorOhms, 1e-12);
  EXPECT_NEAR(netlist.resistors[1].value, 1e-5, 1e-15);
  EXPECT_NEAR(netlist.resistors[1].bound, 0.5e-10 + kNetlistResistorOhms, 1e-15);
}

TEST(RcNetNetlist, GarbledNetlistLinesAreNamed) {
  EXPECT_HAS(error_of([] { parse_magic_netlist("C0 a b 0.01x\n", "bad.spice"); }),
             "bad.spice:1: value '0.01x' of C0 is not a number");
  EXPECT_HAS(error_of([] { parse_magic_netlist("\nC0 a b\n", "bad.spice"); }), "bad.spice:2: C0 has 3 fields, 4 expected");
  EXPECT_HAS(error_of([] { parse_magic_netlist("X1 a b sky130_fd_sc_hd__inv_2\n", "bad.spice"); }),
             "bad.spice:1: 'X1' is neither a capacitor nor a resistor");
  EXPECT_HAS(error_of([] { read_magic_netlist(nets_case("two_wire_magic/pass1/nokit.spice")); }),
             "nokit.spice cannot be read");
}

// ----------------------------------------------------------------------------
// Sums against the netlist
// ----------------------------------------------------------------------------
TEST(RcNetNetlist, CouplingJustPastThePrintingBoundFailsBothWays) {
  // 0.01f is cut to 1e-5 fF, so the bound is 0.01 aF and 1e-5 aF of float
  check_flat(flat_text(10), netlist_text());
  check_flat(flat_text(10.0100), netlist_text());
  check_flat(flat_text(9.9900), netlist_text());
  EXPECT_HAS(error_of([] { check_flat(flat_text(10.0102), netlist_text()); }),
             "1 of 3 node pairs differ, the most a to b, 10.0102 aF in the files against 10 aF");
  EXPECT_HAS(error_of([] { check_flat(flat_text(9.9898), netlist_text()); }),
             "flat/case.ext and Magic's netlist flat/case.spice of the same run disagree");
}

TEST(RcNetNetlist, GroundJustPastThePrintingBoundFailsBothWays) {
  // 0.1f: 0.01 aF and 1e-4 aF of float
  check_flat(flat_text(10, 100.0100), netlist_text());
  check_flat(flat_text(10, 99.9900), netlist_text());
  EXPECT_HAS(error_of([] { check_flat(flat_text(10, 100.0102), netlist_text()); }),
             "the most a to ground (VSUBS), 100.01 aF");
  EXPECT_HAS(error_of([] { check_flat(flat_text(10, 99.9898), netlist_text()); }), "a to ground (VSUBS)");
}

TEST(RcNetNetlist, CapacitorPrintedAsZeroHoldsUpToOneAttofarad) {
  check_flat(flat_text(0.99), netlist_text("0"));
  EXPECT_HAS(error_of([] { check_flat(flat_text(1.01), netlist_text("0")); }), "the most a to b, 1.01 aF");
}

// ext2spice writes no capacitor that is not above zero
TEST(RcNetNetlist, NegativeCouplingIsNotInTheNetlist) {
  std::string without = "C1 a VSUBS 0.1f\nC2 b VSUBS 0.05f\n";
  check_flat(flat_text(-3), without);
  EXPECT_HAS(error_of([&] { check_flat(flat_text(3), without); }), "3 aF in the files against no capacitor");
  EXPECT_HAS(error_of([] { check_flat(flat_text(-3), netlist_text("-0.003f")); }), "the most a to b");
}

TEST(RcNetNetlist, NodeThatTheFilesLackIsNamed) {
  EXPECT_HAS(error_of([] { check_flat(flat_text(10), netlist_text() + "C3 a nokit 0.01f\n"); }),
             "flat/case.spice:6 names node nokit, which is in no line of the files");
  EXPECT_HAS(error_of([] { check_flat(flat_text(10), netlist_text() + "R0 a b 1\n"); }), "flat/case.spice:6");
}

TEST(RcNetNetlist, FileWithoutSubstrateLineFails) {
  std::string text = flat_text(10);
  text.erase(text.find("substrate"), text.find("cap") - text.find("substrate"));
  EXPECT_HAS(error_of([&] { check_flat(text, netlist_text()); }),
             "flat/case.ext has no substrate line, so it was cut short or changed after the run");
}

// ----------------------------------------------------------------------------
// Magic's files of the two-wire fixture
// ----------------------------------------------------------------------------
TEST(RcNetNetlist, TwoWireFilesMatchTheirNetlists) {
  NetSet set = build_nets(with_netlists(nets_case("two_wire_magic")));
  EXPECT_EQ(set.nets.size(), 2u);
}

TEST(RcNetNetlist, EachFileCutInHalfFailsWithTheFileNamed) {
  for (const char *file : {"pass1/two_wire.ext", "pass1/sky130_fd_sc_hd__inv_2.ext", "flat/two_wire.ext",
                           "pass2/two_wire.ext", "pass2/two_wire.res.ext"}) {
    std::string folder = copy_case("two_wire_magic", "netlist_cut");
    cut_in_half(folder + "/" + file);
    std::string error = error_of([&] { build_nets(with_netlists(folder)); });
    std::string named = std::string(file).find("inv_2") != std::string::npos ? "pass1/two_wire.ext" : file;
    EXPECT_HAS(error, folder + "/" + named) << file;
    EXPECT_HAS(error, "cut short") << file;
  }
}

TEST(RcNetNetlist, ResistorLeftOutOrChangedIsNamedWithItsNet) {
  std::string folder = copy_case("two_wire_magic", "netlist_resistor");
  std::string res = folder + "/pass2/two_wire.res.ext";
  // The first resist line between two rnodes, since ext2spice leaves out
  // a resistor from an rnode to itself
  std::istringstream lines(file_text(res));
  std::string kept;
  bool removed = false;
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string kind, first, second;
    words >> kind >> first >> second;
    if (!removed && kind == "resist" && first != second) {
      removed = true;
      continue;
    }
    kept += line + "\n";
  }
  ASSERT_TRUE(removed);
  write_text(res, kept);
  std::string error = error_of([&] { build_nets(with_netlists(folder)); });
  EXPECT_HAS(error, res + " and Magic's netlist " + folder + "/pass2/two_wire.spice");
  EXPECT_HAS(error, "resistors of");
}
