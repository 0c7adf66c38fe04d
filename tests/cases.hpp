// ======================================================================
// cases.hpp
// Shared case harness of the ctest programs
// ======================================================================
#pragma once

#include <functional>
#include <iostream>
#include <map>
#include <string>

namespace decalsize::cases {

// Passes when the call throws the given error type with the words given
template <typename Error>
bool throws(const std::function<void()>& call, const std::string& says) {
  try {
    call();
  } catch (const Error& error) {
    std::cout << "error as expected: " << error.what() << "\n";
    if (std::string(error.what()).find(says) == std::string::npos) {
      std::cout << "but it does not say '" << says << "'\n";
      return false;
    }
    return true;
  }
  std::cout << "no error\n";
  return false;
}

using Table = std::map<std::string, std::function<bool()>>;

// Runs the case named by argv[1] with the source folder argv[2] in ROOT,
// prints PASS or FAIL and the case's name, and returns the exit status
inline int run(int argc, char** argv, const char* program, std::string& root, const Table& cases) {
  if (argc != 3) {
    std::cerr << "usage: " << program << " CASE SOURCE_DIR\n";
    return 2;
  }
  root = argv[2];
  auto found = cases.find(argv[1]);
  if (found == cases.end()) {
    std::cerr << "no case " << argv[1] << "\n";
    return 2;
  }
  bool passed = false;
  try {
    passed = found->second();
  } catch (const std::exception& error) {
    std::cout << "unexpected error: " << error.what() << "\n";
  }
  std::cout << (passed ? "PASS " : "FAIL ") << argv[1] << "\n";
  return passed ? 0 : 1;
}

}  // namespace decalsize::cases
