/* A Liberty file reduced to its name: the gates read which corners have a file. */
library (kitedge_tt_025C_1v80) {
}
