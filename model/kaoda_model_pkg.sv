// Text helpers shared by the model and its testbench

`timescale 1ns / 1fs

package kaoda_model_pkg;

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // words of a line, up to a '#'
    function automatic void split(input string line, output string words[$]);
        string word = "";
        words.delete();
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") break;
            if (is_space(line[i])) begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(line[i])};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    // A decimal number such as 2e-12, -0.5 or 7. is read whole, or not at all.
    // $sscanf alone would take 1.5 from "1.5.2" and 0 from "0x10" without a word.
    function automatic bit parse_real(input string text, output real value);
        int i = 0;
        int digits = 0;
        value = 0.0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        if (i != text.len()) return 0;
        return $sscanf(text, "%f", value) == 1;
    endfunction

endpackage
