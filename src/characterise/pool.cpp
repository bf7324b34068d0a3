// ---------------------------------------------------------------------------
// pool.cpp: one ngspice process per worker folder
// ---------------------------------------------------------------------------
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "characterise/characterise.hpp"

extern char** environ;

namespace efsteer::characterisation {

namespace fs = std::filesystem;

namespace {

std::string slurp(const fs::path& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string tail(const std::string& text, std::size_t lines) {
    std::size_t at = text.size();
    for (std::size_t count = 0; at > 0 && count <= lines;) {
        --at;
        if (text[at] == '\n') ++count;
    }
    return text.substr(at);
}

}  // namespace

std::string find_ngspice() {
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    for (std::string folder; std::getline(folders, folder, ':');) {
        if (folder.empty()) continue;
        fs::path candidate = fs::path(folder) / "ngspice";
        if (access(candidate.c_str(), X_OK) == 0) return candidate.string();
    }
    throw Error("ngspice is not on PATH");
}

RunResult run_ngspice(const std::string& ngspice, const std::string& folder, const std::string& deck_name,
                      const std::string& deck_text, const std::string& pdk_root, const LogCheck& check) {
    fs::create_directories(folder);

    // the kit's start-up file, and the deck
    fs::path spiceinit = fs::path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit";
    if (!fs::exists(spiceinit)) throw Error(fmt::format("the kit's ngspice start-up file {} is missing", spiceinit.string()));
    fs::copy_file(spiceinit, fs::path(folder) / ".spiceinit", fs::copy_options::overwrite_existing);
    fs::path deck = fs::path(folder) / (deck_name + ".sp");
    fs::path log  = fs::path(folder) / (deck_name + ".log");
    {
        std::ofstream out(deck);
        out << deck_text;
        if (!out) throw Error(fmt::format("cannot write {}", deck.string()));
    }

    // environment: the kit, and one thread
    std::vector<std::string> settings;
    for (char** entry = environ; *entry; ++entry) {
        std::string text = *entry;
        if (text.rfind("PDK=", 0) == 0 || text.rfind("OMP_NUM_THREADS=", 0) == 0) continue;
        settings.push_back(text);
    }
    settings.push_back("PDK=ihp-sg13g2");
    settings.push_back("OMP_NUM_THREADS=1");
    std::vector<char*> envp;
    for (auto& text : settings) envp.push_back(text.data());
    envp.push_back(nullptr);

    std::string program = ngspice, batch = "-b", name = deck.filename().string();
    std::vector<char*> argv = {program.data(), batch.data(), name.data(), nullptr};
    std::string where = fs::absolute(folder).string();
    std::string out   = log.string();

    // the child only calls what is safe after fork
    pid_t pid = fork();
    if (pid < 0) throw Error(fmt::format("cannot start ngspice: {}", std::strerror(errno)));
    if (pid == 0) {
        int fd = open(out.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd < 0 || chdir(where.c_str()) != 0) _exit(126);
        dup2(fd, STDOUT_FILENO);
        dup2(fd, STDERR_FILENO);
        close(fd);
        execve(program.c_str(), argv.data(), envp.data());
        _exit(127);
    }

    int status = 0;
    struct rusage usage {};
    while (wait4(pid, &status, 0, &usage) < 0) {
        if (errno != EINTR) throw Error(fmt::format("lost ngspice on {}: {}", deck.string(), std::strerror(errno)));
    }

    RunResult result;
    result.log          = slurp(log);
    result.core_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        std::string how = WIFEXITED(status) ? fmt::format("exit status {}", WEXITSTATUS(status))
                                            : fmt::format("signal {}", WTERMSIG(status));
        throw Error(fmt::format("ngspice ended with {} on {}; the log ends with:\n{}", how, deck.string(), tail(result.log, 8)));
    }
    check(result.log, log.string());
    return result;
}

}  // namespace efsteer::characterisation
