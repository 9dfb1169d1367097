/* Fukari lane model: word-by-word C interface of libfukari_ami.so */
#ifndef FUKARI_LANE_H
#define FUKARI_LANE_H

#ifdef __cplusplus
extern "C" {
#endif

typedef struct fk_lane fk_lane;

/* parameters from a 'name = value ...' text file; NULL and a message in error on failure */
fk_lane *fk_lane_open(const char *params_path, unsigned long seed, char *error, int error_size);

/* run settings by name; returns 0, or -1 for an unknown name or a bad value:
   ppm (TX frequency offset against the lane clock), sj_uipp, sj_hz, rj_ui (rms, on TX edges),
   start_ui (initial phase of the line against code 0), line (0 PRBS7, 1 silence, 2 dead-line noise, 3 another payload).
   Also: walk_ui (rms step of the accumulated clock jitter per update), noise_mv (sampler input noise, rms),
   dead_noise_mv (rms of the dead line at the sampler inputs), offset_d0_mv, offset_d1_mv, offset_e0_mv,
   offset_e1_mv (sampler offsets at trim 0), count (1 clears and starts the figures' counters, 0 stops them),
   and for fk_lane_loop: kp, ki, integ_limit, density_floor, extra_latency (updates added between vote and filter),
   tristate (1 no vote without a transition, 0 such a bit repeats the last vote), code (the loop's code, with no fraction). */
int fk_lane_set(fk_lane *lane, const char *name, double value);

/* one ck250 cycle: the steering and trims that the logic drives now, the words that the demux presents after this edge.
   trim[i] is the 8-bit sign-magnitude trim of D0, D1, E0, E1; returns 0 or -1 */
int fk_lane_step(fk_lane *lane, unsigned pid_therm, unsigned pid_sign, unsigned pie_therm, unsigned pie_sign,
                 const unsigned trim[4], int cal_en, unsigned *data, unsigned *edge);

/* the 8 line bits that the data word just returned carries when every bit is sampled right;
   -1 while the line carries no bits (silence, dead line) */
int fk_lane_sent(fk_lane *lane, unsigned *bits);

/* the model's own copy of the logic's loop for a number of updates, from the filter's present state;
   any array may be NULL, else it takes one value an update: the data sampling phase and the line phase
   (both in UI, unwrapped), and the word's vote */
int fk_lane_loop(fk_lane *lane, int updates, double *clock_ui, double *line_ui, int *votes);

/* a figure by name (see doc/notes/model.md); returns 0, or -1 for an unknown name */
int fk_lane_get(fk_lane *lane, const char *name, double *value);

/* the message of the last failed call */
const char *fk_lane_error(fk_lane *lane);

void fk_lane_close(fk_lane *lane);

/* the loop filter of doc/notes/loop.md, field for field the registers of rtl/rx_cdr_filter.sv */
typedef struct {
    int kp, ki, integ_limit, density_floor;         /* settings: kp in quarter codes (1 or 2), ki and integ_limit in 2^-12 code */
    unsigned therm, sign;                           /* code state: data steering, sign = {sq, si} */
    int fraction, pending;                          /* quarter codes 0 to 3, deferred integral step -1 to 1 */
    int fine[6], carry[5], carry_top, sign_top;     /* fine accumulator: 2-bit slices and registered carries */
    int integ;                                      /* 2^-12 code per update */
    int slot, vote_sum, batch_votes;
    int word_transitions[3], batch_transitions[4], history[3];
    int code, moved;                                /* binary code, one update behind, and the step it takes next */
} fk_filter;

/* one tracking update with the word's vote (-1, 0, +1) and transitions (0 to 8) */
void fk_filter_update(fk_filter *filter, int vote, int transitions);

#ifdef __cplusplus
}
#endif

#endif
