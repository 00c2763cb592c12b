// ----------------------------------------------------------------------------
// commands_liberty.cpp  Liberty commands
// ----------------------------------------------------------------------------
#include "shell/commands.h"

namespace sneakpulse {

int register_liberty_commands(Tcl_Interp *) { return TCL_OK; }

}  // namespace sneakpulse
