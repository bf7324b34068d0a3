// ---------------------------------------------------------------------------
// first_point.hpp: MCML half cell from the paper's equations
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace efsteer::sizing {

// Square-law fit of one device kind at the typical corner
struct Process {
    double kn  = 0;  // A/V2, mobility times oxide capacitance
    double kp  = 0;
    double vtn = 0;  // V
    double vtp = 0;  // magnitude
    double avt = 0;  // V um, Pelgrom coefficient of the NMOS threshold
};

// Design targets of a half cell, margins applied
struct HalfCellGoals {
    double vdd      = 0;
    double current  = 0;  // tail current, A
    double swing    = 0;  // V
    double gain     = 0;  // least mid-swing gain
    double vsr      = 0;  // least on-branch share
    double margin   = 0;  // least noise margin, V
    double headroom = 0;  // least tail VDS minus VDSAT, V
    double sigma    = 0;  // most swing-error sigma, as a fraction
    double share    = 0;  // part of the load current in the fixed load
    double vrfp     = 0;  // gate voltage of the trimmed load
    double pair_length  = 0;  // m
    double load_length  = 0;
    double fixed_length = 0;
};

struct HalfCell {
    double gain         = 0;  // chosen, the least that meets gain, VSR and noise margin
    double vsr          = 0;  // Eq. 3 by the square law at that gain
    double noise_margin = 0;  // Eq. 2 at that gain
    double pair_ratio   = 0;  // W/L of each pair device (Eq. 1)
    double pair_width   = 0;
    double load_ratio   = 0;  // trimmed load, gate at VRFP
    double load_width   = 0;
    double fixed_ratio  = 0;  // fixed load, gate at VSS
    double fixed_width  = 0;
    double spread       = 0;  // average over incremental conductance of the load at the full swing
    double tail_drain   = 0;  // V
    double tail_overdrive = 0;
    double tail_ratio   = 0;
    double tail_area    = 0;  // m2
    double tail_width   = 0;
    double tail_length  = 0;
};

// Eq. 2 of the paper
double noise_margin(double swing, double gain);

// Eq. 3 by the square law: share of the tail current in the on branch at a full input swing
double square_law_vsr(double gain);

// Current of a device in triode or saturation at a source-gate overdrive, square law
double square_law_current(double k, double ratio, double overdrive, double vds);

HalfCell design_half_cell(const Process& process, const HalfCellGoals& goals);

// Pelgrom coefficient from the kit's mismatch file (sg13g2_lv_nmos_delvto_mm)
double read_avt(const std::string& path);

// Square-law fit from two currents at two overdrive voltages
void fit_square_law(double vgs1, double i1, double vgs2, double i2, double ratio, double& k, double& vt);

}  // namespace efsteer::sizing
