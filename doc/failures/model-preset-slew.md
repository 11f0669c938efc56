# Model hang at the end of the preset buffer's slew

The first power-up run of the model around the logic stopped advancing simulated time before the bias
wait ended. The preset buffer's slew ends where the gap to the level falls to drive / gm, and the model
then starts a first-order settling. Rounding left the gap a hair wider than drive / gm at the computed
end, so the next segment was a slew again, with an end time less than a femtosecond away. Icarus
rounds that delay to zero, and the model looped at one instant.

The model now starts the settling once the slew's end time has been reached, whatever the rounding
leaves of the gap (model around the logic, tt loop).
