// ----------------------------------------------------------------------------
// spice_worker.cpp  one libngspice instance running a job
// ----------------------------------------------------------------------------
#include "char/spice_worker.h"

#include <ngspice/sharedspice.h>
#include <pwd.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>

#include "common/error.h"

namespace sneakpulse {

namespace {

bool process_used = false;

int send_char(char *text, int, void *user) {
  static_cast<SpiceWorker *>(user)->output(text ? text : "");
  return 0;
}

int send_status(char *, int, void *) { return 0; }

int exit_request(int status, NG_BOOL, NG_BOOL, int, void *user) {
  static_cast<SpiceWorker *>(user)->controlled_exit(status);
  return 0;
}

int thread_running(NG_BOOL, int, void *) { return 0; }

std::string format(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// Either points ngspice at a spinit of the user's
const char *const spinit_variables[] = {"SPICE_SCRIPTS", "SPICE_LIB_DIR"};

std::string canonical(const std::string &path) {
  std::error_code failure;
  std::filesystem::path resolved = std::filesystem::weakly_canonical(path, failure);
  return failure ? path : resolved.string();
}

// ngspice reads .spiceinit from the working folder in preference to the home
// one, so an empty file in the run folder shadows every user's file
void write_own_spiceinit(const std::string &job, const std::string &run_dir) {
  std::ofstream file(run_dir + "/.spiceinit", std::ios::trunc);
  file << "* Start-up file of this run, empty so that no user's .spiceinit is read\n";
  if (!file.flush()) throw Error("job " + job + ": " + run_dir + "/.spiceinit cannot be written");
}

}  // namespace

// ----------------------------------------------------------------------------
// Step control and start-up files
// ----------------------------------------------------------------------------
StepControl StepControl::halved() const {
  StepControl half = *this;
  half.max_step = max_step / 2;
  half.trtol = trtol / 8;
  half.chgtol = chgtol / 8;
  return half;
}

std::string StepControl::describe() const {
  return "max step " + format(max_step) + " s, trtol " + format(trtol) + ", reltol " +
         format(reltol) + ", chgtol " + format(chgtol) + " C";
}

std::vector<std::string> user_spiceinit_files() {
  std::vector<std::string> places{".spiceinit"};
  if (const passwd *entry = getpwuid(getuid()))
    places.push_back(std::string(entry->pw_dir) + "/.spiceinit");
  if (const char *home = std::getenv("HOME")) places.push_back(std::string(home) + "/.spiceinit");

  std::vector<std::string> found;
  for (const std::string &place : places) {
    if (!std::filesystem::exists(place)) continue;
    std::string path = canonical(place);
    if (std::find(found.begin(), found.end(), path) == found.end()) found.push_back(path);
  }
  for (const char *name : spinit_variables)
    if (const char *value = std::getenv(name))
      if (*value) found.push_back(std::string(name) + "=" + value);
  return found;
}

SpiceWorker::SpiceWorker(const std::string &job, const std::string &run_dir)
    : job_(job), run_dir_(run_dir), start_(std::chrono::steady_clock::now()) {
  if (process_used)
    throw Error("job " + job + ": libngspice has already run a job in this process");
  std::vector<std::string> ignored = user_spiceinit_files();

  std::error_code failure;
  std::filesystem::create_directories(run_dir, failure);
  if (failure)
    throw Error("job " + job + ": run folder " + run_dir + " cannot be made: " +
                failure.message());
  log_.open(run_dir + "/ngspice.log", std::ios::trunc);
  if (!log_) throw Error("job " + job + ": " + run_dir + "/ngspice.log cannot be written");

  for (const std::string &file : ignored)
    log_ << "# user start-up file " << file << " is not read\n";
  write_own_spiceinit(job, run_dir);
  for (const char *name : spinit_variables) unsetenv(name);

  // ngspice reads its start-up file once, at init, from the working folder
  std::filesystem::path caller = std::filesystem::current_path();
  std::filesystem::current_path(run_dir, failure);
  if (failure)
    throw Error("job " + job + ": cannot enter run folder " + run_dir + ": " + failure.message());
  process_used = true;
  ngSpice_Init(send_char, send_status, exit_request, nullptr, nullptr, thread_running, this);
  std::filesystem::current_path(caller, failure);
  if (failure)
    throw Error("job " + job + ": cannot return to " + caller.string() + ": " + failure.message());
}

SpiceWorker::~SpiceWorker() { log_.flush(); }

double SpiceWorker::wall_seconds() const {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
}

void SpiceWorker::fail(const std::string &context, const std::string &reason) const {
  throw Error("job " + job_ + (context.empty() ? "" : ", " + context) + ": " + reason +
              " (deck and log kept in " + run_dir_ + ")");
}

void SpiceWorker::note(const std::string &text) {
  log_ << "# " << text << '\n';
  log_.flush();
}

// ----------------------------------------------------------------------------
// ngspice output
// ----------------------------------------------------------------------------
void SpiceWorker::output(const std::string &line) {
  log_ << line << '\n';
  log_.flush();
  recent_.push_back(line);

  bool on_stderr = line.compare(0, 7, "stderr ") == 0;
  std::string text = line;
  if (on_stderr || line.compare(0, 7, "stdout ") == 0) text = line.substr(7);
  text.erase(0, text.find_first_not_of(" \t"));
  std::string folded = lower(text);

  bool warning = folded.compare(0, 7, "warning") == 0 || folded.compare(0, 4, "note") == 0;
  bool error = folded.compare(0, 5, "error") == 0 ||
               (on_stderr && !warning && folded.find("error") != std::string::npos) ||
               folded.find("aborted") != std::string::npos ||
               folded.find("timestep too small") != std::string::npos ||
               folded.find("simulation interrupted") != std::string::npos;
  if (error) errors_.push_back(text);
}

void SpiceWorker::controlled_exit(int status) {
  exited_ = true;
  exit_status_ = status;
  log_ << "ngspice asked for a controlled exit with status " << status << '\n';
  log_.flush();
}

void SpiceWorker::command(const std::string &text, const std::string &context) {
  if (exited_) fail(context, "ngspice has exited with status " + std::to_string(exit_status_));
  log_ << "> " << text << '\n';
  errors_.clear();
  recent_.clear();

  int status = ngSpice_Command(const_cast<char *>(text.c_str()));
  if (exited_)
    fail(context, "ngspice exited with status " + std::to_string(exit_status_) + " on '" +
                      text + "'");
  if (!errors_.empty()) fail(context, "ngspice: " + errors_.front() + " (on '" + text + "')");
  if (status != 0)
    fail(context, "ngspice returned " + std::to_string(status) + " on '" + text + "'");
}

// ----------------------------------------------------------------------------
// Load and transients
// ----------------------------------------------------------------------------
void SpiceWorker::load(const std::string &deck_path, const std::vector<std::string> &settings) {
  if (loaded_) fail("load", "a deck is already loaded");
  if (deck_path.find_first_of(" \t\"'") != std::string::npos)
    fail("load", "deck path '" + deck_path + "' holds a space or quote");

  auto start = std::chrono::steady_clock::now();
  for (const std::string &setting : settings) command(setting, "kit settings");
  command("set num_threads=1", "kit settings");
  command("source " + deck_path, "load");

  bool circuit = std::any_of(recent_.begin(), recent_.end(), [](const std::string &line) {
    return line.find("Circuit:") != std::string::npos;
  });
  if (!circuit) fail("load", "ngspice reported no circuit from " + deck_path);

  loaded_ = true;
  stats_.load_seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

void SpiceWorker::transient(const Parameters &parameters, double stop,
                            const std::string &context, const StepControl &step) {
  if (!loaded_) fail(context, "no deck is loaded");
  if (!(stop > 0)) fail(context, "transient stop time " + format(stop) + " s is not positive");

  command("destroy all", context);
  for (const auto &parameter : parameters)
    command("alterparam " + parameter.first + "=" + format(parameter.second), context);
  command("reset", context);
  command("option trtol=" + format(step.trtol) + " reltol=" + format(step.reltol) +
              " chgtol=" + format(step.chgtol),
          context);
  command("tran " + format(step.max_step / 10) + " " + format(stop) + " 0 " +
              format(step.max_step),
          context);

  std::string plot = ngSpice_CurPlot() ? ngSpice_CurPlot() : "";
  if (plot.compare(0, 4, "tran") != 0)
    fail(context, "the transient left no tran plot (current plot '" + plot + "')");
  pvector_info time = ngGet_Vec_Info(const_cast<char *>("time"));
  if (!time || !time->v_realdata || time->v_length < 2)
    fail(context, "the transient left no time vector");
  double reached = time->v_realdata[time->v_length - 1];
  if (reached < stop * (1 - 1e-9))
    fail(context, "the transient stopped at " + format(reached) + " s of " + format(stop) + " s");

  command("rusage trantime", context);
  double seconds = -1;
  for (const std::string &line : recent_) {
    size_t at = line.find("Transient analysis time =");
    if (at != std::string::npos) seconds = std::atof(line.c_str() + at + 25);
  }
  if (seconds < 0) fail(context, "ngspice reported no transient analysis time");

  ++stats_.transients;
  stats_.analysis_seconds += seconds;
}

void SpiceWorker::pass_on(const std::string &context, const std::exception &error) const {
  std::string text = error.what();
  if (text.compare(0, 4 + job_.size(), "job " + job_) == 0) throw Error(text);
  fail(context, text);
}

Waveform SpiceWorker::vector(const std::string &name, const std::string &context) const {
  // ngGet_Vec_Info answers in one static struct, so each copy is taken at once
  Waveform wave;
  wave.name = name;
  pvector_info time = ngGet_Vec_Info(const_cast<char *>("time"));
  if (!time || !time->v_realdata) fail(context, "the transient left no time vector");
  wave.time.assign(time->v_realdata, time->v_realdata + time->v_length);
  pvector_info values = ngGet_Vec_Info(const_cast<char *>(name.c_str()));
  if (!values || !values->v_realdata)
    fail(context, "vector " + name + " is missing from the transient");
  wave.value.assign(values->v_realdata, values->v_realdata + values->v_length);

  try {
    check_waveform(wave);
  } catch (const Error &error) {
    fail(context, error.what());
  }
  return wave;
}

}  // namespace sneakpulse
