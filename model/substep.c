/* OTA1's branch sub-steps of the loop model, kd1s.Stepper.advance's inner loop in C.
   Built without floating-point contraction, so that the branch curves give the same
   doubles as the Python expressions that they copy. */

#include <math.h>

enum { LAST_INPUT, SINCE_CHANGE, REMAINING, VOLTAGE, PREVIOUS_DIRECT, PREVIOUS_MIRROR, HAS_PREVIOUS,
       DEVIATION_DIRECT, DEVIATION_MIRROR, STATE_SIZE };

enum { PARTIAL_STEP = 0, LINEAR = 1, DONE = 2 };

double branch_current(const double *values, const double *slopes, int points, double start, double step,
                      double voltage)
{
    double place = (voltage - start) / step;
    if (place <= 0)
        return values[0];
    if (place >= points - 1)
        return values[points - 1];
    int index = (int)place;
    double t = place - index;
    double t2 = t * t;
    double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * values[index] + (t3 - 2 * t2 + t) * slopes[index]
           + (-2 * t3 + 3 * t2) * values[index + 1] + (t3 - t2) * slopes[index + 1];
}

/* product is (size + 1) x (size + 3), row-major: the state's transition with the two branch
   inputs and the constant inputs' column, and below it the pair's input from the new state.
   vector holds the state, the two held deviations and one.  curves holds the direct branch's
   values and slopes, then the mirror's, each points long.  state carries the loop's scalars
   both ways.  Full sub-steps run here; the call returns at the first partial one, at the
   return to the linear range (with the deviation in state) or once no time remains. */
int substeps(const double *product, int size, double *vector, double pair_rest, const double *curves,
             int points, double start, double step, double direct_gm, double mirror_gm, double linear_input,
             double substep, double settle, double *state)
{
    const double *direct_values = curves, *direct_slopes = curves + points;
    const double *mirror_values = curves + 2 * points, *mirror_slopes = curves + 3 * points;
    int columns = size + 3;
    double result[size + 1];

    for (;;) {
        double remaining = state[REMAINING];
        if (!(remaining > 0))
            return DONE;
        double span = substep < remaining ? substep : remaining;
        if (remaining - span < 0.1 * substep)
            span = remaining;
        if (span != substep)
            return PARTIAL_STEP;

        double voltage = state[VOLTAGE];
        double direct = branch_current(direct_values, direct_slopes, points, start, step, voltage) - direct_gm * voltage;
        double mirror = branch_current(mirror_values, mirror_slopes, points, start, step, voltage) - mirror_gm * voltage;
        double bound = linear_input < state[LAST_INPUT] ? linear_input : state[LAST_INPUT];
        if (state[SINCE_CHANGE] >= settle && fabs(voltage) <= bound) {
            state[DEVIATION_DIRECT] = direct;
            state[DEVIATION_MIRROR] = mirror;
            return LINEAR;
        }
        state[LAST_INPUT] = fabs(voltage);

        if (state[HAS_PREVIOUS] != 0) {
            vector[size] = 1.5 * direct - 0.5 * state[PREVIOUS_DIRECT];
            vector[size + 1] = 1.5 * mirror - 0.5 * state[PREVIOUS_MIRROR];
        } else {
            vector[size] = direct;
            vector[size + 1] = mirror;
        }
        /* four rows at once, each still summed from its first column to its last, so that
           their chains of additions overlap */
        int row = 0;
        for (; row + 3 <= size; row += 4) {
            const double *line = product + row * columns;
            double sum0 = 0.0, sum1 = 0.0, sum2 = 0.0, sum3 = 0.0;
            for (int column = 0; column < columns; column++) {
                double value = vector[column];
                sum0 += line[column] * value;
                sum1 += line[columns + column] * value;
                sum2 += line[2 * columns + column] * value;
                sum3 += line[3 * columns + column] * value;
            }
            result[row] = sum0;
            result[row + 1] = sum1;
            result[row + 2] = sum2;
            result[row + 3] = sum3;
        }
        for (; row <= size; row++) {
            const double *line = product + row * columns;
            double sum = 0.0;
            for (int column = 0; column < columns; column++)
                sum += line[column] * vector[column];
            result[row] = sum;
        }
        for (int row = 0; row < size; row++)
            vector[row] = result[row];
        state[VOLTAGE] = result[size] + pair_rest;

        state[REMAINING] = remaining - span;
        state[SINCE_CHANGE] += span;
        state[PREVIOUS_DIRECT] = direct;
        state[PREVIOUS_MIRROR] = mirror;
        state[HAS_PREVIOUS] = 1;
    }
}
