// ----------------------------------------------------------------------------
// commands_char.cpp  characterisation commands
// ----------------------------------------------------------------------------
#include "shell/commands.h"

namespace sneakpulse {

int register_char_commands(Tcl_Interp *) { return TCL_OK; }

}  // namespace sneakpulse
