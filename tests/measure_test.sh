#!/usr/bin/env bash
# Tests of the decks' measurement control files on ideal decks of known answers
set -u
cd "$(dirname "$0")/.."
cases=tests/cases
runs=build/runs/measure
. tests/checks.sh

# settling, reset return and peak currents on an RC step
check settle_time figure_near $cases/measure_settle_rc.sp t_settle_ns 357.74 1
check settle_return figure_near $cases/measure_settle_rc.sp t_return_ns 400.81 1
check settle_peak_up figure_near $cases/measure_settle_rc.sp i_peak_up_ma 1.9789 0.01
check settle_peak_down figure_near $cases/measure_settle_rc.sp i_peak_down_ma 2.4736 0.01
check settle_no_load_current voided $cases/measure_settle_no_load_current.sp i_peak_up_ma

# worst pixel, first and last, and ready before the first bus edge
check pixels_worst_first figure_near $cases/measure_pixels_worst_first.sp err_mv 1.2 0.001
check pixels_worst_last figure_near $cases/measure_pixels_worst_last.sp err_mv 1.2 0.001
check pixels_ready_late voided $cases/measure_pixels_ready_late.sp err_mv
check pixels_no_ready voided $cases/measure_pixels_no_ready.sp err_mv

# trim offsets and code margin at either end, and a search that must be seen to run
check trim_offset_before figure_near $cases/measure_trim_code_low.sp offset_pre_mv 4 0.001
check trim_offset_after figure_near $cases/measure_trim_code_low.sp offset_mv 0.3 0.001
check trim_margin_low figure_near $cases/measure_trim_code_low.sp code_margin 20 0
check trim_offset_before_positive figure_near $cases/measure_trim_code_high.sp offset_pre_mv 4 0.001
check trim_offset_after_negative figure_near $cases/measure_trim_code_high.sp offset_mv 0.3 0.001
check trim_margin_high figure_near $cases/measure_trim_code_high.sp code_margin 13 0
check trim_five_decisions voided $cases/measure_trim_five_decisions.sp offset_mv
check trim_no_ready voided $cases/measure_trim_no_ready.sp offset_mv
check trim_no_code0 voided $cases/measure_trim_no_code0.sp code_margin

# comparator bisection on an ideal comparator, offset of each sign
check comparator_plus figure_near $cases/measure_comparator_plus_3mv.sp cmp_offset_signed_mv 3 0.02
check comparator_plus_magnitude figure_near $cases/measure_comparator_plus_3mv.sp cmp_offset_mv 3 0.02
check comparator_minus figure_near $cases/measure_comparator_minus_3mv.sp cmp_offset_signed_mv -3 0.02
check comparator_minus_magnitude figure_near $cases/measure_comparator_minus_3mv.sp cmp_offset_mv 3 0.02
check comparator_no_output voided $cases/measure_comparator_no_output.sp cmp_offset_mv

# worst power code, first and last
check power_worst_first figure_near $cases/measure_power_worst_first.sp p_uw 1209 1
check power_worst_last figure_near $cases/measure_power_worst_last.sp p_uw 1209 1
check power_logic_share figure_near $cases/measure_power_logic_share.sp p_uw 1255 1
check power_no_vddd voided $cases/measure_power_no_vddd.sp p_uw

# noise sum of two resistor runs
check noise_frozen figure_near $cases/measure_noise_known.sp frozen_uv 43.240 0.05
check noise_ktc figure_near $cases/measure_noise_known.sp ktc_uv 76.629 0.05
check noise_sum figure_near $cases/measure_noise_known.sp vout_uv 88.547 0.05
check noise_no_reset voided $cases/measure_noise_no_reset.sp vout_uv

# worse reset case, in both orders
check pm_reset_worse_on figure_near $cases/measure_pm_reset_worse_on.sp pm_deg 51.90 0.5
check pm_reset_worse_off figure_near $cases/measure_pm_reset_worse_off.sp pm_deg 51.90 0.5
check pm_reset_no_probe voided $cases/measure_pm_reset_no_probe.sp pm_deg

# half step against a code step
check half_step figure_near $cases/measure_half_step_half.sp dac_half_ratio 0.5 0.001
check half_step_quarter figure_near $cases/measure_half_step_quarter.sp dac_half_ratio 0.25 0.001
check half_step_no_vfp voided $cases/measure_half_step_no_vfp.sp dac_half_ratio

summary "measurement"
