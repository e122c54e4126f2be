/* osdi_trap: a development aid that shows the Newton iterates of the kit's OSDI devices.
 *
 * Preloaded into ngspice (LD_PRELOAD=build/osdi_trap.so ngspice -b deck.sp), it opens the kit's
 * psp103.osdi and r3_cmc.osdi itself, before ngspice does, and puts a wrapper in place of each
 * one's eval function. ngspice's later dlopen of the same file returns the same copy, so every
 * evaluation of a MOS or a poly resistor in the run passes the wrapper. After the model's own
 * eval, the wrapper reads the device's terminal voltages from the iterate it was evaluated at and
 * its resistive residuals, and prints one line to stderr when a terminal is beyond TRAP_LIMIT
 * volts (default 5) or a residual is not finite, during a transient (time > 0), up to TRAP_MAX
 * lines (default 400):
 *   TRAP t=<time> flags=<OSDI flags> <instance> BIGV|NONFINITE-RESIDUAL: D[<node>]=<V> ...
 * The kit's PSP has no voltage limiting, so such an iterate is what ends in NaN and 'timestep too
 * small' (notes/clkgen-schmitt-newton.md). CI never calls this; `make trap` builds it and
 * tests/test_osdi_trap.py checks that it reports.
 *
 * It relies on the OSDI 0.4 descriptor layout up to eval (the kit's libraries say 0.4) and stops
 * the process if a library says otherwise, or if it cannot patch.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <sys/mman.h>
#include <unistd.h>

typedef struct {
  char **names;
  double *vals;
  char **names_str;
  char **vals_str;
} SimParas;

typedef struct {
  SimParas paras;
  double abstime;
  double *prev_solve;
  double *prev_state;
  double *next_state;
  uint32_t flags;
} SimInfo;

typedef struct {
  char *name;
  char *units;
  char *residual_units;
  uint32_t resist_residual_off;
  uint32_t react_residual_off;
  uint32_t resist_limit_rhs_off;
  uint32_t react_limit_rhs_off;
  bool is_flow;
} Node;

/* The OSDI descriptor up to eval; the fields after it are not touched. */
typedef struct {
  char *name;
  uint32_t num_nodes;
  uint32_t num_terminals;
  Node *nodes;
  uint32_t num_jacobian_entries;
  void *jacobian_entries;
  uint32_t num_collapsible;
  void *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_src;
  uint32_t num_params;
  uint32_t num_instance_params;
  uint32_t num_opvars;
  void *param_opvar;
  uint32_t node_mapping_offset;
  uint32_t jacobian_ptr_resist_offset;
  uint32_t num_states;
  uint32_t state_idx_off;
  uint32_t bound_step_offset;
  uint32_t instance_size;
  uint32_t model_size;
  void *access;
  void *setup_model;
  void *setup_instance;
  uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
} Descriptor;

typedef struct {
  uint32_t kind;
  char *name;
} Handle;

typedef uint32_t (*EvalFn)(void *, void *, void *, SimInfo *);

#define LIBS 2
static const char *lib_names[LIBS] = {"psp103.osdi", "r3_cmc.osdi"};
static Descriptor *descriptors[LIBS];
static EvalFn real_eval[LIBS];
static double limit = 5.0;
static long max_lines = 400;
static long lines = 0;

static void check(int k, void *handle, void *inst, SimInfo *info) {
  if (info->abstime <= 0 || lines >= max_lines) return;
  Descriptor *d = descriptors[k];
  uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
  bool big = false, nonfinite = false;
  for (uint32_t i = 0; i < d->num_terminals; i++) {
    double v = info->prev_solve[map[i]];
    if (!isfinite(v) || fabs(v) > limit) big = true;
  }
  for (uint32_t i = 0; i < d->num_nodes; i++) {
    if (d->nodes[i].resist_residual_off == UINT32_MAX) continue;
    double r = *(double *)((char *)inst + d->nodes[i].resist_residual_off);
    if (!isfinite(r)) nonfinite = true;
  }
  if (!big && !nonfinite) return;
  lines++;
  fprintf(stderr, "TRAP t=%.12g flags=%u %s %s:", info->abstime, info->flags,
          ((Handle *)handle)->name, nonfinite ? "NONFINITE-RESIDUAL" : "BIGV");
  for (uint32_t i = 0; i < d->num_terminals; i++)
    fprintf(stderr, " %s[%u]=%g", d->nodes[i].name, map[i], info->prev_solve[map[i]]);
  fprintf(stderr, "\n");
}

static uint32_t eval0(void *h, void *i, void *m, SimInfo *s) {
  uint32_t r = real_eval[0](h, i, m, s);
  check(0, h, i, s);
  return r;
}

static uint32_t eval1(void *h, void *i, void *m, SimInfo *s) {
  uint32_t r = real_eval[1](h, i, m, s);
  check(1, h, i, s);
  return r;
}

static EvalFn wrappers[LIBS] = {eval0, eval1};

static void fail(const char *what, const char *path) {
  fprintf(stderr, "osdi_trap: %s: %s\n", path, what);
  exit(3);
}

static void patch(int k) {
  char path[1024];
  const char *root = getenv("PDK_ROOT");
  snprintf(path, sizeof path, "%s/ihp-sg13g2/libs.tech/ngspice/osdi/%s", root ? root : "/opt/pdk",
           lib_names[k]);
  void *h = dlopen(path, RTLD_NOW | RTLD_LOCAL);
  if (!h) fail(dlerror(), path);
  uint32_t *major = dlsym(h, "OSDI_VERSION_MAJOR");
  uint32_t *minor = dlsym(h, "OSDI_VERSION_MINOR");
  uint32_t *count = dlsym(h, "OSDI_NUM_DESCRIPTORS");
  Descriptor *array = dlsym(h, "OSDI_DESCRIPTORS");
  if (!major || !minor || !count || !array) fail("no OSDI symbols", path);
  if (*major != 0 || *minor != 4) fail("not OSDI 0.4", path);
  if (*count != 1) fail("not one descriptor", path);
  long page = sysconf(_SC_PAGESIZE);
  uintptr_t start = ((uintptr_t)&array[0].eval) & ~(uintptr_t)(page - 1);
  if (mprotect((void *)start, (size_t)(2 * page), PROT_READ | PROT_WRITE)) fail("mprotect", path);
  descriptors[k] = &array[0];
  real_eval[k] = array[0].eval;
  array[0].eval = wrappers[k];
  fprintf(stderr, "osdi_trap: %s (%s) checked beyond %g V\n", lib_names[k], array[0].name, limit);
}

__attribute__((constructor)) static void init(void) {
  /* only inside ngspice: a preload also reaches the shell and timeout around it */
  char exe[1024];
  ssize_t n = readlink("/proc/self/exe", exe, sizeof exe - 1);
  if (n <= 0) return;
  exe[n] = 0;
  const char *base = exe;
  for (const char *p = exe; *p; p++)
    if (*p == '/') base = p + 1;
  if (!(base[0] == 'n' && base[1] == 'g' && base[2] == 's')) return;
  const char *text = getenv("TRAP_LIMIT");
  if (text) limit = atof(text);
  text = getenv("TRAP_MAX");
  if (text) max_lines = atol(text);
  for (int k = 0; k < LIBS; k++) patch(k);
}
