// ----------------------------------------------------------------------------
// deck_test.cpp  deck templates and kit settings
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "char/deck.h"
#include "common/error.h"

using namespace sneakpulse;

namespace {

const std::string cases = SNEAKPULSE_ROOT "/tests/cases/char/";
const std::string output = SNEAKPULSE_ROOT "/build/test/char/deck/";

std::string message_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  return "no error";
}

std::string read(const std::string &path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

const std::map<std::string, std::string> values{
    {"CELL", "sky130_fd_sc_hd__dfxtp_4"}, {"NETLIST", "/tmp/cell.spice"}, {"VDD", "1.80"}};

}  // namespace

TEST(Deck, FillsEveryPlaceholder) {
  std::filesystem::create_directories(output);
  render_deck(cases + "template_small.sp", values, output + "small.sp");
  EXPECT_EQ(read(output + "small.sp"),
            "* small template, sky130_fd_sc_hd__dfxtp_4\n.include /tmp/cell.spice\n"
            ".param vdd=1.80\n.save @m1[id]\n.end\n");
}

TEST(Deck, MissingValueNamesPlaceholder) {
  auto partial = values;
  partial.erase("VDD");
  std::string message = message_of(
      [&] { render_deck(cases + "template_small.sp", partial, output + "partial.sp"); });
  EXPECT_NE(message.find("template_small.sp: placeholder @VDD@"), std::string::npos) << message;
}

TEST(Deck, UnusedValueThrows) {
  auto extra = values;
  extra["TEMP"] = "25";
  std::string message =
      message_of([&] { render_deck(cases + "template_small.sp", extra, output + "extra.sp"); });
  EXPECT_NE(message.find("@TEMP@"), std::string::npos) << message;
}

TEST(Deck, TemplateWithoutTitleOrFileThrows) {
  EXPECT_THROW(render_deck(cases + "template_untitled.sp", {{"NETLIST", "x"}}, output + "u.sp"),
               Error);
  EXPECT_THROW(render_deck(cases + "no_such_template.sp", values, output + "n.sp"), Error);
}

TEST(Deck, ReadsKitSettings) {
  EXPECT_EQ(read_spinit(cases + "spinit_settings"),
            (std::vector<std::string>{"set ngbehavior=hsa", "set ng_nomodcheck"}));
}

TEST(Deck, SettingsWithCommandThrowNamingLine) {
  std::string message = message_of([&] { read_spinit(cases + "spinit_with_command"); });
  EXPECT_NE(message.find("spinit_with_command line 3"), std::string::npos) << message;
  EXPECT_THROW(read_spinit(cases + "no_such_spinit"), Error);
  EXPECT_THROW(read_spinit(cases + "template_untitled.sp"), Error);
}
