// ----------------------------------------------------------------------------
// deck.h  deck templates and kit ngspice settings
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sneakpulse {

// Fills every @NAME@ placeholder of a template and writes the deck; throws
// Error naming the template on a placeholder left unfilled or a value unused
void render_deck(const std::string &template_path,
                 const std::map<std::string, std::string> &values,
                 const std::string &deck_path);

// The `set` commands of the kit's spinit, in file order; any other command
// is an error naming the file and line
std::vector<std::string> read_spinit(const std::string &path);

}  // namespace sneakpulse
