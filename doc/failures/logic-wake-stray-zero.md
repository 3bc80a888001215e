# Stray zero among the wake ones loses a burst

On the model's made-up parameters, all eight `idle_phase` cases of the logic bench failed once the restart check became a scan (run W0 in `runs/logic.md`, model with logic, `benches/logic.py --synthetic --only idle_phase`). The link trained at delay codes 35 / 33, left idle twice, and then read about 196 of 327 words against the scoreboard.

The made-up eye is lopsided, so the centre of the even amplifier's error-free run (code 35) sits on the pulse's slow tail with a noiseless margin of 61.5 mV. The first wake words are still decided with the wake offset on, about 30 mV towards deciding 0, because the request to restore the held codes crosses to `clk_local` first. There the margin on ones is 32.2 mV against about 10 mV rms of noise and jitter, and one even decision at 10,619.75 ns read a 1 as 0. The receiver then saw a word of ones with one zero in `W_WAKE`, which sent it back to sleep on any word other than all ones or the start word. It slept through the 32-word burst that followed and woke on the next idle's wake ones. Every word after the lost burst was correct, but the in-order scoreboard counted each of them as a mismatch. All eight cases use seed 1, so the same noise draw hit the same decision in each. Before the scan the training took code 34, where the margin on ones under the wake offset is larger (about 4.0 against 3.2 standard deviations of the noise and jitter), and the cases passed.

Fix: `W_WAKE` waits up to 12 words (`WAKE_LIMIT_WORDS`) for the start word and goes back to sleep only then. A false wake from a quiet channel costs 12 ungated words and nothing else. With the fix the same wrong decision still occurs, and the receiver takes the start word 6 words later and delivers the burst (diagnosis trace, model with logic). Every `idle_` case then passes on the made-up parameters and on the tt block runs (runs W2 and W3). Results are in `runs/logic.md`, section on the wake wait.
