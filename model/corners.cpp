// Corner parameter sets, built into the library from model/corners (scripts/make_model_params.py)
#include "model.hpp"

// The assembler includes each file as it stands, so the library is built from the project's root.
#define FK_CORNER(symbol, file)                                  \
    asm(".section .rodata\n"                                     \
        ".global " #symbol "\n"                                  \
        ".hidden " #symbol "\n" #symbol ":\n"                    \
        ".incbin \"model/corners/" file "\"\n"                   \
        ".byte 0\n"                                              \
        ".previous\n");                                          \
    extern "C" __attribute__((visibility("hidden"))) const char symbol[]

FK_CORNER(fukari_corner_tt, "tt.params");
FK_CORNER(fukari_corner_ss_hot, "ss_hot.params");
FK_CORNER(fukari_corner_ss_cold, "ss_cold.params");
FK_CORNER(fukari_corner_ff_cold, "ff_cold.params");

namespace fukari {

const char *corner_text(const std::string &name) {
    if (name == "tt")
        return fukari_corner_tt;
    if (name == "ss_hot")
        return fukari_corner_ss_hot;
    if (name == "ss_cold")
        return fukari_corner_ss_cold;
    if (name == "ff_cold")
        return fukari_corner_ff_cold;
    return nullptr;
}

}  // namespace fukari
