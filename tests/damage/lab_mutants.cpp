#include "lab_mutants.hpp"

#include "lab1_mutants.hpp"
#include "lab23_mutants.hpp"
#include "lab4_mutants.hpp"
#include "lab5_mutants.hpp"
#include "lab6_mutants.hpp"
#include "lab_extract_mutants.hpp"
#include "lab_lvs_mutants.hpp"
#include "lab_neutral_mutants.hpp"

namespace wcl::damage {

const std::vector<LabMutant>& lab_mutants() {
  static const std::vector<LabMutant> all = {
      {"lab1_wcs_buf", "dmg_lab1_swapped", swap_input_rails},
      {"lab1_wcs_buf", "dmg_lab1_loaded", load_one_rail},
      {"lab1_wcs_buf", "dmg_lab1_no_n5", remove_ground_side_nfet},
      {"lab1_wcs_buf", "dmg_lab1_out_label_off", out_label_off_its_wire},
      {"lab2_eespfal_and", "dmg_lab2_swapped", swap_input_rails},
      {"lab2_eespfal_and", "dmg_lab2_loaded", load_out_eespfal},
      {"lab2_eespfal_and", "dmg_lab2_no_nbb", remove_nbb_eespfal},
      {"lab2_eespfal_and", "dmg_lab2_sealed_b", seal_b_eespfal},
      {"lab3_spgal_and", "dmg_lab3_swapped", swap_input_rails},
      {"lab3_spgal_and", "dmg_lab3_loaded", load_outb_spgal},
      {"lab3_spgal_and", "dmg_lab3_no_nbb", remove_nbb_spgal},
      {"lab3_spgal_and", "dmg_lab3_sealed_b", seal_b_spgal},
      {"lab4_wcs_and", "dmg_lab4_and_swapped", swap_input_rails},
      {"lab4_wcs_and", "dmg_lab4_and_loaded", load_outb_wcs2},
      {"lab4_wcs_and", "dmg_lab4_and_no_n3", remove_pc_side_nfet_wcs2},
      {"lab4_wcs_and", "dmg_lab4_and_long_gate", lengthen_first_nfet_gate},
      {"lab4_wcs_or", "dmg_lab4_or_swapped", swap_input_rails},
      {"lab4_wcs_or", "dmg_lab4_or_loaded", load_outb_wcs2},
      {"lab4_wcs_or", "dmg_lab4_or_no_n3", remove_pc_side_nfet_wcs2},
      {"lab4_wcs_or", "dmg_lab4_or_long_gate", lengthen_first_nfet_gate},
      {"lab4_wcs_xor", "dmg_lab4_xor_swapped", swap_input_rails},
      {"lab4_wcs_xor", "dmg_lab4_xor_loaded", load_outb_wcs2},
      {"lab4_wcs_xor", "dmg_lab4_xor_no_n3", remove_pc_side_nfet_wcs2},
      {"lab4_wcs_xor", "dmg_lab4_xor_long_gate", lengthen_first_nfet_gate},
      {"lab5_ecrl_buf", "dmg_lab5_ecrl_swapped", swap_input_rails},
      {"lab5_ecrl_buf", "dmg_lab5_ecrl_loaded", load_outb_latch_buf},
      {"lab5_ecrl_buf", "dmg_lab5_ecrl_no_n5", remove_n5_latch_buf},
      {"lab5_ecrl_buf", "dmg_lab5_ecrl_long_gate", lengthen_first_nfet_gate},
      {"lab5_2n2n2p_buf", "dmg_lab5_2n2n2p_swapped", swap_input_rails},
      {"lab5_2n2n2p_buf", "dmg_lab5_2n2n2p_loaded", load_outb_latch_buf},
      {"lab5_2n2n2p_buf", "dmg_lab5_2n2n2p_no_n5", remove_n5_latch_buf},
      {"lab5_2n2n2p_buf", "dmg_lab5_2n2n2p_long_gate", lengthen_first_nfet_gate},
      {"lab6_adcl_nand2", "dmg_lab6_swapped", swap_a_y_adcl},
      {"lab6_adcl_nand2", "dmg_lab6_no_nb", remove_nb_adcl},
      {"lab6_adcl_nand2", "dmg_lab6_long_gate", lengthen_first_nfet_gate},
      {"lab6_adcl_nand2", "dmg_lab6_three_d2", remove_last_d2_adcl},
      {"lab6_adcl_nand2", "dmg_lab6_pc_vpwr", short_pc_to_vpwr},
      // Neutral copies (lab_neutral_mutants.hpp): each lab must still pass them (neutrals.txt).
      {"lab1_wcs_buf", "neu_lab1_fill", neutral_fill_right},
      {"lab1_wcs_buf", "neu_lab1_move_pin", neutral_move_input_pin},
      {"lab1_wcs_buf", "neu_lab1_stretch", neutral_stretch_ab_right},
      {"lab1_wcs_buf", "neu_lab1_combined", neutral_combined_ab_right},
      {"lab2_eespfal_and", "neu_lab2_fill", neutral_fill_right},
      {"lab2_eespfal_and", "neu_lab2_stretch", neutral_stretch_a_down},
      {"lab2_eespfal_and", "neu_lab2_move_pin", neutral_move_input_pin},
      {"lab2_eespfal_and", "neu_lab2_combined", neutral_combined_a_down},
      {"lab3_spgal_and", "neu_lab3_fill", neutral_fill_right},
      {"lab3_spgal_and", "neu_lab3_stretch", neutral_stretch_a_down},
      {"lab3_spgal_and", "neu_lab3_move_pin", neutral_move_input_pin},
      {"lab3_spgal_and", "neu_lab3_combined", neutral_combined_a_down},
      {"lab4_wcs_and", "neu_lab4_and_fill", neutral_fill_right},
      {"lab4_wcs_and", "neu_lab4_and_stretch", neutral_stretch_a_left},
      {"lab4_wcs_and", "neu_lab4_and_combined", neutral_combined_a_left},
      {"lab4_wcs_or", "neu_lab4_or_fill", neutral_fill_right},
      {"lab4_wcs_or", "neu_lab4_or_stretch", neutral_stretch_ab_left},
      {"lab4_wcs_or", "neu_lab4_or_combined", neutral_combined_ab_left},
      {"lab4_wcs_xor", "neu_lab4_xor_fill", neutral_fill_right},
      {"lab4_wcs_xor", "neu_lab4_xor_stretch", neutral_stretch_a_left},
      {"lab4_wcs_xor", "neu_lab4_xor_combined", neutral_combined_a_left},
      {"lab5_ecrl_buf", "neu_lab5_ecrl_fill", neutral_fill_right},
      {"lab5_ecrl_buf", "neu_lab5_ecrl_stretch", neutral_stretch_a_left},
      {"lab5_ecrl_buf", "neu_lab5_ecrl_combined", neutral_combined_a_left},
      {"lab5_2n2n2p_buf", "neu_lab5_2n2n2p_fill", neutral_fill_right},
      {"lab5_2n2n2p_buf", "neu_lab5_2n2n2p_stretch", neutral_stretch_ab_right},
      {"lab5_2n2n2p_buf", "neu_lab5_2n2n2p_combined", neutral_combined_fill_ab_right},
      {"lab6_adcl_nand2", "neu_lab6_fill", neutral_fill_right},
      {"lab6_adcl_nand2", "neu_lab6_stretch", neutral_stretch_b_right},
      {"lab6_adcl_nand2", "neu_lab6_combined", neutral_combined_b_right},
  };
  return all;
}

}  // namespace wcl::damage
