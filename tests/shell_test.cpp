// ----------------------------------------------------------------------------
// shell_test.cpp  sneakpulse shell start-up
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdio>
#include <string>

TEST(Shell, RunsScriptWithArguments) {
  std::string command = std::string(SNEAKPULSE_BINARY) +
                        " " SNEAKPULSE_ROOT "/tests/cases/shell/echo_args.tcl one two";
  FILE *pipe = popen(command.c_str(), "r");
  ASSERT_NE(pipe, nullptr);
  char buffer[256] = {0};
  std::string output;
  while (fgets(buffer, sizeof buffer, pipe)) output += buffer;
  EXPECT_EQ(pclose(pipe), 0);
  EXPECT_EQ(output, "2 one two\n");
}
