// ----------------------------------------------------------------------------
// main.cpp  sneakpulse Tcl shell
// ----------------------------------------------------------------------------
#include <tcl.h>

#include "shell/commands.h"

namespace {

int app_init(Tcl_Interp *interp) {
  if (Tcl_Init(interp) == TCL_ERROR) return TCL_ERROR;
  if (sneakpulse::register_kit_commands(interp) != TCL_OK) return TCL_ERROR;
  if (sneakpulse::register_liberty_commands(interp) != TCL_OK) return TCL_ERROR;
  if (sneakpulse::register_char_commands(interp) != TCL_OK) return TCL_ERROR;
  Tcl_SetVar(interp, "tcl_rcFileName", "~/.sneakpulserc", TCL_GLOBAL_ONLY);
  return TCL_OK;
}

}  // namespace

int main(int argc, char **argv) {
  Tcl_Main(argc, argv, app_init);
  return 0;
}
