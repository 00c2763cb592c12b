// ----------------------------------------------------------------------------
// spice_worker_test.cpp  ngspice worker on a small RC deck
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "char/measure.h"
#include "char/spice_worker.h"
#include "common/error.h"

using namespace sneakpulse;

namespace {

const std::string cases = SNEAKPULSE_ROOT "/tests/cases/char/";
const std::string runs = SNEAKPULSE_ROOT "/build/test/char/";

struct ChildResult {
  int status;
  std::string text;
};

// libngspice holds global state, so each worker runs in a child process of
// its own and sends back one line
ChildResult in_child(const std::function<std::string()> &body) {
  int pipe_ends[2];
  if (pipe(pipe_ends) != 0) return {-1, "pipe failed"};
  pid_t child = fork();
  if (child == 0) {
    close(pipe_ends[0]);
    std::string text;
    int status = 0;
    try {
      text = body();
    } catch (const std::exception &error) {
      text = error.what();
      status = 1;
    }
    ssize_t written = write(pipe_ends[1], text.data(), text.size());
    close(pipe_ends[1]);
    _exit(written == static_cast<ssize_t>(text.size()) ? status : 3);
  }
  close(pipe_ends[1]);
  std::string text;
  char buffer[512];
  ssize_t count;
  while ((count = read(pipe_ends[0], buffer, sizeof buffer)) > 0) text.append(buffer, count);
  close(pipe_ends[0]);
  int status = 0;
  waitpid(child, &status, 0);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text};
}

double rc_delay(SpiceWorker &worker, double resistance, double capacitance) {
  std::ostringstream point;
  point << "point r " << resistance << " ohm c " << capacitance << " F";
  worker.transient({{"r", resistance}, {"c", capacitance}}, 10e-9, point.str());
  Waveform drive = worker.vector("v(drive)", point.str());
  Waveform far = worker.vector("v(far)", point.str());
  double start = crossing(drive, 0.5, Edge::rise, 0, 10e-9);
  return crossing(far, 0.5, Edge::rise, start, 10e-9) - start;
}

}  // namespace

TEST(SpiceWorker, AlterparamFollowsRcFormula) {
  ChildResult result = in_child([] {
    SpiceWorker worker("rc-alterparam", runs + "alterparam");
    worker.load(cases + "rc_delay.sp", {"set ngbehavior=hsa", "set ng_nomodcheck"});
    std::ostringstream text;
    text << rc_delay(worker, 1e3, 1e-12) << " " << rc_delay(worker, 2e3, 1e-12) << " "
         << rc_delay(worker, 1e3, 0.25e-12) << " " << worker.stats().transients;
    return text.str();
  });
  ASSERT_EQ(result.status, 0) << result.text;

  std::istringstream text(result.text);
  double first, second, third;
  int transients;
  text >> first >> second >> third >> transients;
  double ln2 = std::log(2.0);
  EXPECT_NEAR(first, ln2 * 1e-9, 0.01 * ln2 * 1e-9);
  EXPECT_NEAR(second, ln2 * 2e-9, 0.01 * ln2 * 2e-9);
  EXPECT_NEAR(third, ln2 * 0.25e-9, 0.01 * ln2 * 0.25e-9);
  EXPECT_EQ(transients, 3);
}

TEST(SpiceWorker, MeasureThatDoesNotTriggerNamesPoint) {
  ChildResult result = in_child([]() -> std::string {
    SpiceWorker worker("rc-no-trigger", runs + "no_trigger");
    worker.load(cases + "rc_delay.sp", {});
    std::string point = "arc drive to far, point r 1000 ohm";
    worker.transient({{"r", 1e3}}, 10e-9, point);
    Waveform far = worker.vector("v(far)", point);
    try {
      crossing(far, 0.5, Edge::rise, 0, 1.2e-9);
    } catch (const Error &error) {
      worker.fail(point, error.what());
    }
    return "measure triggered";
  });
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.text.find("job rc-no-trigger, arc drive to far, point r 1000 ohm"),
            std::string::npos)
      << result.text;
  EXPECT_NE(result.text.find("build/test/char/no_trigger"), std::string::npos) << result.text;
}

TEST(SpiceWorker, DeckWithErrorThrows) {
  ChildResult result = in_child([]() -> std::string {
    SpiceWorker worker("rc-bad-deck", runs + "bad_deck");
    worker.load(cases + "rc_unknown_cell.sp", {});
    return "deck loaded";
  });
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.text.find("job rc-bad-deck, load: ngspice"), std::string::npos)
      << result.text;
}

TEST(SpiceWorker, UnknownParameterThrows) {
  ChildResult result = in_child([]() -> std::string {
    SpiceWorker worker("rc-bad-parameter", runs + "bad_parameter");
    worker.load(cases + "rc_delay.sp", {});
    worker.transient({{"no_such_parameter", 1}}, 10e-9, "point none");
    return "transient ran";
  });
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.text.find("no_such_parameter"), std::string::npos) << result.text;
}

TEST(SpiceWorker, FailedTransientThrows) {
  ChildResult result = in_child([]() -> std::string {
    SpiceWorker worker("rc-source-loop", runs + "source_loop");
    worker.load(cases + "rc_source_loop.sp", {});
    worker.transient({{"r", 2e3}}, 10e-9, "point r 2000 ohm");
    return "transient ran";
  });
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.text.find("job rc-source-loop, point r 2000 ohm: ngspice"), std::string::npos)
      << result.text;
}

TEST(SpiceWorker, SecondWorkerInProcessThrows) {
  ChildResult result = in_child([]() -> std::string {
    SpiceWorker first("rc-first", runs + "first");
    SpiceWorker second("rc-second", runs + "second");
    return "two workers";
  });
  EXPECT_EQ(result.status, 1);
  EXPECT_NE(result.text.find("already run a job"), std::string::npos) << result.text;
}

// ----------------------------------------------------------------------------
// Step control and start-up files
// ----------------------------------------------------------------------------
namespace {

std::string read_text(const std::string &path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

void write_text(const std::string &path, const std::string &text) {
  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  std::ofstream file(path, std::ios::trunc);
  file << text;
}

}  // namespace

TEST(SpiceWorker, StepControlReachesTran) {
  std::string run = runs + "step_control";
  ChildResult result = in_child([&] {
    SpiceWorker worker("rc-step", run);
    worker.load(cases + "rc_delay.sp", {});
    StepControl step;
    step.max_step = 2e-11;
    worker.transient({{"r", 1e3}}, 10e-9, "point r 1000 ohm", step.halved());
    return std::string("ran");
  });
  ASSERT_EQ(result.status, 0) << result.text;
  std::string log = read_text(run + "/ngspice.log");
  EXPECT_NE(log.find("> option trtol=0.125 reltol=0.0001 chgtol=1.25e-18"), std::string::npos)
      << log;
  EXPECT_NE(log.find("> tran 1e-12 1e-08 0 1e-11"), std::string::npos) << log;
}

// A user's start-up file in the working folder would be read by ngSpice_Init;
// the worker's own empty one in its run folder is read instead
TEST(SpiceWorker, UserStartUpFileIsNotRead) {
  std::string place = runs + "start_up/user";
  std::string run = runs + "start_up/run";
  write_text(place + "/.spiceinit", "echo USER_START_UP_FILE_READ\n");
  write_text(place + "/scripts/spinit", "echo USER_SPINIT_READ\n");
  ChildResult result = in_child([&] {
    std::filesystem::current_path(place);
    setenv("SPICE_SCRIPTS", (place + "/scripts").c_str(), 1);
    std::vector<std::string> found = user_spiceinit_files();
    SpiceWorker worker("rc-start-up", run);
    worker.load(cases + "rc_delay.sp", {});
    double delay = rc_delay(worker, 1e3, 1e-12);
    std::ostringstream text;
    text << found.size() << " " << delay << " " << std::filesystem::current_path().string();
    return text.str();
  });
  ASSERT_EQ(result.status, 0) << result.text;
  std::string log = read_text(run + "/ngspice.log");
  EXPECT_EQ(log.find("USER_START_UP_FILE_READ"), std::string::npos) << log;
  EXPECT_EQ(log.find("USER_SPINIT_READ"), std::string::npos) << log;
  EXPECT_NE(log.find("# user start-up file SPICE_SCRIPTS=" + place + "/scripts is not read"),
            std::string::npos)
      << log;
  EXPECT_NE(log.find("# user start-up file " +
                     std::filesystem::weakly_canonical(place + "/.spiceinit").string() +
                     " is not read"),
            std::string::npos)
      << log;
  EXPECT_TRUE(std::filesystem::exists(run + "/.spiceinit"));

  // The worker returns to the caller's folder after ngspice starts
  std::istringstream text(result.text);
  int found = 0;
  double delay = 0;
  std::string folder;
  text >> found >> delay >> folder;
  EXPECT_GE(found, 2);
  EXPECT_NEAR(delay, std::log(2.0) * 1e-9, 0.01e-9);
  EXPECT_EQ(folder, std::filesystem::weakly_canonical(place).string());
}

TEST(SpiceWorker, HomeStartUpFileIsListed) {
  std::string home = runs + "start_up/home";
  std::string clean = runs + "start_up/clean";
  write_text(home + "/.spiceinit", "echo USER_START_UP_FILE_READ\n");
  std::filesystem::create_directories(clean);
  ChildResult result = in_child([&] {
    std::filesystem::current_path(clean);
    setenv("HOME", home.c_str(), 1);
    setenv("SPICE_LIB_DIR", "/nokit/share", 1);
    std::string listed;
    for (const std::string &file : user_spiceinit_files()) listed += file + "\n";
    return listed;
  });
  ASSERT_EQ(result.status, 0) << result.text;
  EXPECT_NE(result.text.find(std::filesystem::weakly_canonical(home + "/.spiceinit").string()),
            std::string::npos)
      << result.text;
  EXPECT_NE(result.text.find("SPICE_LIB_DIR=/nokit/share"), std::string::npos) << result.text;
  EXPECT_EQ(result.text.find(clean), std::string::npos) << result.text;
}

TEST(SpiceWorker, PassOnNamesTheJobOnce) {
  ChildResult named = in_child([]() -> std::string {
    SpiceWorker worker("rc-pass-on", runs + "pass_on");
    worker.pass_on("arc A, point 1", Error("job rc-pass-on, point 2: no crossing"));
  });
  EXPECT_EQ(named.status, 1);
  EXPECT_NE(named.text.find("job rc-pass-on, point 2: no crossing"), std::string::npos) << named.text;
  EXPECT_EQ(named.text.find("arc A"), std::string::npos) << named.text;

  ChildResult bare = in_child([]() -> std::string {
    SpiceWorker worker("rc-pass-on", runs + "pass_on");
    worker.pass_on("arc A, point 1", Error("both ends fail"));
  });
  EXPECT_EQ(bare.status, 1);
  EXPECT_NE(bare.text.find("job rc-pass-on, arc A, point 1: both ends fail"), std::string::npos)
      << bare.text;
}
