// Checks and case runner of the model's test binaries
#pragma once

#include <cstdio>
#include <exception>
#include <functional>
#include <string>

inline int case_failures = 0;
inline int failed_cases = 0;

inline void check(bool ok, const std::string& message) {
    if (ok) return;
    ++case_failures;
    std::printf("    failed: %s\n", message.c_str());
}

// Passes if call throws Expected, and if mention is given, a message that contains it.
template <typename Expected>
void check_throws_of(const std::function<void()>& call, const std::string& what, const std::string& mention = "") {
    try {
        call();
    } catch (const Expected& error) {
        if (!mention.empty() && std::string(error.what()).find(mention) == std::string::npos)
            check(false, what + ": message '" + error.what() + "' does not name " + mention);
        return;
    } catch (const std::exception& error) {
        check(false, what + ": threw the wrong kind of exception: " + error.what());
        return;
    }
    check(false, what + ": did not throw");
}

inline void run(const char* name, void (*test)()) {
    case_failures = 0;
    try {
        test();
    } catch (const std::exception& error) {
        check(false, std::string("unexpected exception: ") + error.what());
    }
    if (case_failures) ++failed_cases;
    std::printf("case %s: %s\n", name, case_failures ? "FAIL" : "pass");
}

// Print the count of failed cases; returns the exit status.
inline int summary() {
    std::printf("%d cases failed\n", failed_cases);
    return failed_cases ? 1 : 0;
}
