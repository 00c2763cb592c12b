// ----------------------------------------------------------------------------
// liberty_parser.cpp  Liberty tokenizer and recursive reader
// ----------------------------------------------------------------------------
#include "liberty/liberty_parser.h"

#include <zlib.h>

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>

#include "common/error.h"

namespace sneakpulse {

// ----------------------------------------------------------------------------
// Group queries
// ----------------------------------------------------------------------------
const LibertyAttribute *LibertyGroup::attribute(const std::string &name) const {
  for (const LibertyAttribute &attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

const LibertyGroup *LibertyGroup::group(const std::string &type,
                                        const std::string &name) const {
  for (const LibertyGroup &child : groups)
    if (child.type == type)
      for (const std::string &child_name : child.names)
        if (child_name == name) return &child;
  return nullptr;
}

std::vector<const LibertyGroup *> LibertyGroup::groups_of(const std::string &type) const {
  std::vector<const LibertyGroup *> found;
  for (const LibertyGroup &child : groups)
    if (child.type == type) found.push_back(&child);
  return found;
}

std::string liberty_where(const LibertyFile &file, int line) {
  return file.path + ":" + std::to_string(line);
}

// ----------------------------------------------------------------------------
// Tokenizer
// ----------------------------------------------------------------------------
namespace {

enum class TokenKind { word, string, punct, end };

struct Token {
  TokenKind kind = TokenKind::end;
  std::string text;
  char punct = 0;
  int line = 0;
};

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' ||
         c == ',' || c == '"';
}

class Reader {
 public:
  Reader(const std::string &text, const std::string &path,
         const LibertyReadOptions &options)
      : text_(text), path_(path), options_(options) {}

  LibertyGroup read_top() {
    Token name = next();
    if (name.kind != TokenKind::word) fail(name.line, "expected a library group");
    LibertyGroup library;
    library.type = name.text;
    library.line = name.line;
    expect('(', "after '" + name.text + "'");
    library.names = read_arguments();
    expect('{', "to open group '" + name.text + "'");
    read_body(library);
    Token rest = next();
    if (rest.kind != TokenKind::end)
      fail(rest.line, "text after the end of group '" + library.type + "'");
    return library;
  }

 private:
  [[noreturn]] void fail(int line, const std::string &message) const {
    throw Error(path_ + ":" + std::to_string(line) + ": " + message);
  }

  // Whitespace, comments and backslash-newline continuations
  void skip_blank() {
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '\n') {
        ++line_;
        ++position_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++position_;
      } else if (c == '\\' && continuation_at(position_)) {
        skip_continuation();
      } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
        int start_line = line_;
        size_t close = text_.find("*/", position_ + 2);
        if (close == std::string::npos) fail(start_line, "unterminated comment");
        count_lines(position_, close + 2);
        position_ = close + 2;
      } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '/') {
        size_t newline = text_.find('\n', position_);
        position_ = newline == std::string::npos ? text_.size() : newline;
      } else {
        return;
      }
    }
  }

  bool continuation_at(size_t at) const {
    size_t after = at + 1;
    while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' ||
                                    text_[after] == '\r'))
      ++after;
    return after >= text_.size() || text_[after] == '\n';
  }

  void skip_continuation() {
    size_t newline = text_.find('\n', position_);
    if (newline == std::string::npos) {
      position_ = text_.size();
    } else {
      position_ = newline + 1;
      ++line_;
    }
  }

  void count_lines(size_t from, size_t to) {
    for (size_t i = from; i < to; ++i)
      if (text_[i] == '\n') ++line_;
  }

  Token scan() {
    skip_blank();
    Token token;
    token.line = line_;
    if (position_ >= text_.size()) return token;

    char c = text_[position_];
    if (c == '"') {
      token.kind = TokenKind::string;
      ++position_;
      while (true) {
        if (position_ >= text_.size()) fail(token.line, "unterminated string");
        char s = text_[position_];
        if (s == '"') {
          ++position_;
          break;
        }
        if (s == '\\' && position_ + 1 < text_.size()) {
          if (continuation_at(position_)) {
            skip_continuation();
            continue;
          }
          if (text_[position_ + 1] == '"') {
            token.text += '"';
            position_ += 2;
            continue;
          }
        }
        if (s == '\n') ++line_;
        token.text += s;
        ++position_;
      }
      return token;
    }

    if (is_punct(c)) {
      token.kind = TokenKind::punct;
      token.punct = c;
      ++position_;
      return token;
    }

    token.kind = TokenKind::word;
    size_t start = position_;
    while (position_ < text_.size()) {
      char w = text_[position_];
      if (w == ' ' || w == '\t' || w == '\r' || w == '\n' || w == '\f' || w == '\v' ||
          is_punct(w))
        break;
      if (w == '/' && position_ + 1 < text_.size() &&
          (text_[position_ + 1] == '*' || text_[position_ + 1] == '/'))
        break;
      if (w == '\\' && continuation_at(position_)) break;
      ++position_;
    }
    token.text.assign(text_, start, position_ - start);
    return token;
  }

  Token next() {
    if (has_peek_) {
      has_peek_ = false;
      return peek_;
    }
    return scan();
  }

  const Token &peek() {
    if (!has_peek_) {
      peek_ = scan();
      has_peek_ = true;
    }
    return peek_;
  }

  static std::string describe(const Token &token) {
    switch (token.kind) {
      case TokenKind::end:    return "end of file";
      case TokenKind::punct:  return std::string("'") + token.punct + "'";
      case TokenKind::string: return "\"" + token.text + "\"";
      default:                return "'" + token.text + "'";
    }
  }

  void expect(char punct, const std::string &context) {
    Token token = next();
    if (token.kind != TokenKind::punct || token.punct != punct)
      fail(token.line, std::string("expected '") + punct + "' " + context + ", found " +
                           describe(token));
  }

  bool take(char punct) {
    const Token &token = peek();
    if (token.kind == TokenKind::punct && token.punct == punct) {
      next();
      return true;
    }
    return false;
  }

  // ( a, "b", c ) with the opening parenthesis already taken
  std::vector<std::string> read_arguments() {
    std::vector<std::string> arguments;
    if (take(')')) return arguments;
    while (true) {
      Token value = next();
      if (value.kind != TokenKind::word && value.kind != TokenKind::string)
        fail(value.line, "expected a value, found " + describe(value));
      arguments.push_back(value.text);
      Token separator = next();
      if (separator.kind == TokenKind::punct && separator.punct == ')') break;
      if (separator.kind != TokenKind::punct || separator.punct != ',')
        fail(separator.line, "expected ',' or ')', found " + describe(separator));
    }
    return arguments;
  }

  // Skips a values(...) list character by character, without tokens
  void skip_arguments(int open_line) {
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == ')') {
        ++position_;
        return;
      }
      if (c == '"') {
        ++position_;
        while (position_ < text_.size() && text_[position_] != '"') {
          if (text_[position_] == '\n') ++line_;
          ++position_;
        }
        if (position_ >= text_.size()) fail(open_line, "unterminated string in values()");
        ++position_;
      } else if (c == '\n') {
        ++line_;
        ++position_;
      } else if (c == '/' && position_ + 1 < text_.size() &&
                 (text_[position_ + 1] == '*' || text_[position_ + 1] == '/')) {
        skip_blank();
      } else {
        ++position_;
      }
    }
    fail(open_line, "values() is not closed");
  }

  // A semicolon is optional at the end of an attribute line
  void end_attribute(const std::string &name, int line) {
    if (take(';')) return;
    const Token &token = peek();
    if (token.kind == TokenKind::end) return;
    if (token.kind == TokenKind::punct && token.punct == '}') return;
    if (token.line > line) return;
    fail(token.line, "expected ';' after attribute '" + name + "', found " + describe(token));
  }

  void read_body(LibertyGroup &group) {
    while (true) {
      Token name = next();
      if (name.kind == TokenKind::end)
        fail(group.line, "group '" + group.type + "' is not closed");
      if (name.kind == TokenKind::punct && name.punct == '}') return;
      if (name.kind == TokenKind::punct && name.punct == ';') continue;
      if (name.kind != TokenKind::word)
        fail(name.line, "expected an attribute or group name, found " + describe(name));

      Token after = next();
      if (after.kind == TokenKind::punct && after.punct == ':') {
        LibertyAttribute attribute;
        attribute.name = name.text;
        attribute.line = name.line;
        Token value = next();
        if (value.kind != TokenKind::word && value.kind != TokenKind::string)
          fail(value.line, "expected a value for '" + name.text + "', found " +
                               describe(value));
        std::string text = value.text;

        // An unquoted value may hold spaces, such as `A & B`
        while (peek().kind == TokenKind::word && peek().line == value.line)
          text += " " + next().text;
        attribute.values.push_back(text);
        end_attribute(name.text, value.line);
        group.attributes.push_back(std::move(attribute));
        continue;
      }

      if (after.kind != TokenKind::punct || after.punct != '(')
        fail(after.line, "expected ':' or '(' after '" + name.text + "', found " +
                             describe(after));

      if (options_.drop_values && name.text == "values") {
        skip_arguments(name.line);
        end_attribute(name.text, line_);
        continue;
      }

      std::vector<std::string> arguments = read_arguments();
      if (take('{')) {
        LibertyGroup child;
        child.type = name.text;
        child.names = std::move(arguments);
        child.line = name.line;
        read_body(child);
        group.groups.push_back(std::move(child));
      } else {
        LibertyAttribute attribute;
        attribute.name = name.text;
        attribute.complex = true;
        attribute.values = std::move(arguments);
        attribute.line = name.line;
        end_attribute(name.text, line_);
        group.attributes.push_back(std::move(attribute));
      }
    }
  }

  const std::string &text_;
  const std::string &path_;
  LibertyReadOptions options_;
  size_t position_ = 0;
  int line_ = 1;
  Token peek_;
  bool has_peek_ = false;
};

std::string read_file_text(const std::string &path) {
  errno = 0;
  gzFile input = gzopen(path.c_str(), "rb");
  if (!input) {
    std::string reason = errno ? std::strerror(errno) : "cannot open";
    throw Error(path + ": cannot read Liberty file: " + reason);
  }
  gzbuffer(input, 1 << 18);

  std::string text;
  char buffer[1 << 16];
  while (true) {
    int count = gzread(input, buffer, sizeof buffer);
    if (count < 0) {
      int code = 0;
      std::string reason = gzerror(input, &code);
      gzclose(input);
      throw Error(path + ": cannot read Liberty file: " + reason);
    }
    if (count == 0) break;
    text.append(buffer, static_cast<size_t>(count));
  }
  gzclose(input);
  return text;
}

std::string trim(const std::string &text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return std::string();
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

bool parse_double(const std::string &text, double &value) {
  std::string word = trim(text);
  if (word.empty()) return false;
  char *end = nullptr;
  errno = 0;
  value = std::strtod(word.c_str(), &end);
  return end == word.c_str() + word.size() && errno != ERANGE && std::isfinite(value);
}

}  // namespace

// ----------------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------------
LibertyFile parse_liberty(const std::string &text, const std::string &path,
                          const LibertyReadOptions &options) {
  LibertyFile file;
  file.path = path;
  Reader reader(text, path, options);
  file.library = reader.read_top();
  return file;
}

LibertyFile read_liberty(const std::string &path, const LibertyReadOptions &options) {
  return parse_liberty(read_file_text(path), path, options);
}

double liberty_number(const LibertyFile &file, const LibertyAttribute &attribute,
                      size_t position) {
  if (position >= attribute.values.size())
    throw Error(liberty_where(file, attribute.line) + ": " + attribute.name +
                ": value " + std::to_string(position + 1) + " is missing");
  double value = 0;
  if (!parse_double(attribute.values[position], value))
    throw Error(liberty_where(file, attribute.line) + ": " + attribute.name + ": '" +
                attribute.values[position] + "' is not a number");
  return value;
}

std::vector<double> liberty_number_list(const LibertyFile &file,
                                        const LibertyAttribute &attribute,
                                        const std::string &text) {
  std::vector<double> numbers;
  if (trim(text).empty()) return numbers;
  size_t start = 0;
  while (true) {
    size_t comma = text.find(',', start);
    std::string entry = text.substr(start, comma == std::string::npos ? std::string::npos
                                                                      : comma - start);
    double value = 0;
    if (!parse_double(entry, value))
      throw Error(liberty_where(file, attribute.line) + ": " + attribute.name + ": '" +
                  trim(entry) + "' is not a number");
    numbers.push_back(value);
    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  return numbers;
}

}  // namespace sneakpulse
