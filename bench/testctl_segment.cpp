// =============================================================================
// testctl_segment.cpp   Register file of the testctl_segment wrapper
// =============================================================================

#include <cstdio>
#include <cstdlib>

// Plain stdio in place of $fopen, because d_cosim's Verilator shim deletes
// the model's context after setup, and Verilator keeps its file table there.
static const char               RegistersFile[] = "testctl_registers.txt";
static const unsigned long long WordBits        = 46;
static const unsigned long long Found           = 1ULL << 63;

extern "C" long long testctl_registers_load() {
    std::FILE* file = std::fopen(RegistersFile, "r");
    if (!file) return 0;

    unsigned long long value;
    char extra;
    int fields = std::fscanf(file, "%llx %c", &value, &extra);
    std::fclose(file);
    if (fields != 1 || value >> WordBits) {
        std::fprintf(stderr, "error: %s holds no register word of testctl_segment\n", RegistersFile);
        std::abort();
    }
    return static_cast<long long>(value | Found);
}

extern "C" void testctl_registers_save(long long word) {
    std::FILE* file = std::fopen(RegistersFile, "w");
    if (!file || std::fprintf(file, "%012llx\n", static_cast<unsigned long long>(word)) < 0
        || std::fclose(file) != 0) {
        std::perror(RegistersFile);
        std::abort();
    }
}
