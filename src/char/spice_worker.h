// ----------------------------------------------------------------------------
// spice_worker.h  one libngspice instance running a job
// ----------------------------------------------------------------------------
#pragma once

#include <chrono>
#include <fstream>
#include <string>
#include <utility>
#include <vector>

#include "char/measure.h"

namespace sneakpulse {

struct WorkerStats {
  int transients = 0;
  double load_seconds = 0;       // wall time of the deck load
  double analysis_seconds = 0;   // ngspice's own transient analysis time, summed
};

using Parameters = std::vector<std::pair<std::string, double>>;

// Time-step control of a transient. The charge tolerance sits far below
// ngspice's 1e-14 C default, because a few femtofarads on Q hold less charge
// than that and the truncation-error control would never act on them.
struct StepControl {
  double max_step = 20e-12;     // s
  double trtol = 1;
  double reltol = 1e-4;
  double chgtol = 1e-17;        // C

  // At most half the step everywhere. ngspice sets a trapezoidal step from
  // the square root of trtol times the tolerance, so an eighth of trtol and
  // chgtol shortens the steps that the error sets by about three times.
  StepControl halved() const;
  std::string describe() const;
};

// Start-up files that ngspice would read: the working folder's .spiceinit,
// else the one in the password entry's home (ngspice does not use HOME),
// HOME's where it differs, and SPICE_SCRIPTS or SPICE_LIB_DIR, which choose
// the spinit
std::vector<std::string> user_spiceinit_files();

// libngspice keeps global state, so a process holds one worker in its life
class SpiceWorker {
 public:
  SpiceWorker(const std::string &job, const std::string &run_dir);
  ~SpiceWorker();
  SpiceWorker(const SpiceWorker &) = delete;
  SpiceWorker &operator=(const SpiceWorker &) = delete;

  // Kit settings first, then the deck with its models and cell
  void load(const std::string &deck_path, const std::vector<std::string> &settings);

  // alterparam for each parameter, reset, then tran to stop (seconds)
  void transient(const Parameters &parameters, double stop, const std::string &context,
                 const StepControl &step = StepControl());

  // A vector of the last transient, such as v(q) or i(vclk)
  Waveform vector(const std::string &name, const std::string &context) const;

  // A line of the job's own in the log
  void note(const std::string &text);

  // Error naming the job, the context (arc and point) and the run folder
  [[noreturn]] void fail(const std::string &context, const std::string &reason) const;

  // An error that already names the job goes on as it is; any other fails
  // with the context
  [[noreturn]] void pass_on(const std::string &context, const std::exception &error) const;

  const WorkerStats &stats() const { return stats_; }
  double wall_seconds() const;
  const std::string &job() const { return job_; }
  const std::string &run_dir() const { return run_dir_; }

  // Output callback target; public for the C callbacks only
  void output(const std::string &line);
  void controlled_exit(int status);

 private:
  void command(const std::string &text, const std::string &context);

  std::string job_;
  std::string run_dir_;
  std::ofstream log_;
  std::chrono::steady_clock::time_point start_;
  WorkerStats stats_;
  std::vector<std::string> errors_;
  std::vector<std::string> recent_;
  bool loaded_ = false;
  bool exited_ = false;
  int exit_status_ = 0;
};

}  // namespace sneakpulse
