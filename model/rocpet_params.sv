// Parameter file reader of the real-number model.
package rocpet_params;

  class parameter_file;

    string failure = "";       // first error met, empty while the file is good
    string corner = "";
    real   numbers[$];
    int    first[string];      // index into numbers, by "block.key"
    int    length[string];
    string text[string];       // corner, run and source, by "block.key"
    bit    blocks[string];
    bit    used[string];       // tables and keys the model has read

    // WORDS AND NUMBERS
    function bit is_space(byte c);
      return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    function bit is_digit(byte c);
      return c >= "0" && c <= "9";
    endfunction

    // A number is an optional sign, digits with at most one point, and an optional exponent.
    function bit is_number(string word);
      int i = 0;
      int digits = 0;
      if (word.len() == 0) return 0;
      if (word.getc(0) == "+" || word.getc(0) == "-") i++;
      while (i < word.len() && is_digit(word.getc(i))) begin i++; digits++; end
      if (i < word.len() && word.getc(i) == ".") begin
        i++;
        while (i < word.len() && is_digit(word.getc(i))) begin i++; digits++; end
      end
      if (digits == 0) return 0;
      if (i < word.len() && (word.getc(i) == "e" || word.getc(i) == "E")) begin
        i++;
        if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
        digits = 0;
        while (i < word.len() && is_digit(word.getc(i))) begin i++; digits++; end
        if (digits == 0) return 0;
      end
      return i == word.len();
    endfunction

    function void split(string line, ref string words[$]);
      int start = -1;
      words.delete();
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line.getc(i))) begin
          if (start >= 0) words.push_back(line.substr(start, i - 1));
          start = -1;
        end else if (start < 0) begin
          start = i;
        end
      end
    endfunction

    function string strip_comment(string line);
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == "#") return i == 0 ? "" : line.substr(0, i - 1);
      return line;
    endfunction

    function string rest_of_line(string line);
      string words[$];
      string rest = "";
      split(line, words);
      for (int i = 1; i < words.size(); i++) rest = i == 1 ? words[i] : {rest, " ", words[i]};
      return rest;
    endfunction

    function void fail(string message);
      if (failure == "") failure = message;
    endfunction

    // FILE
    function bit load(string path);
      int fd;
      int line_number = 0;
      string line;
      string words[$];
      string block = "";
      string key = "";
      string name;

      numbers.delete();
      first.delete();
      length.delete();
      text.delete();
      blocks.delete();
      used.delete();
      failure = "";
      corner = "";

      fd = $fopen(path, "r");
      if (fd == 0) begin
        fail({"cannot open the parameter file ", path});
        return 0;
      end

      while (failure == "" && $fgets(line, fd) != 0) begin
        line_number++;
        line = strip_comment(line);
        split(line, words);
        if (words.size() == 0) continue;

        if (words[0] == "block") begin
          if (block != "") fail($sformatf("%s:%0d: block %s opened inside block %s", path, line_number,
                                          words.size() > 1 ? words[1] : "", block));
          else if (words.size() != 2) fail($sformatf("%s:%0d: a block line takes one name", path, line_number));
          else if (blocks.exists(words[1])) fail($sformatf("%s:%0d: block %s given twice", path, line_number, words[1]));
          else begin
            block = words[1];
            blocks[block] = 1;
            key = "";
          end
          continue;
        end

        if (block == "") begin
          fail($sformatf("%s:%0d: '%s' stands outside a block", path, line_number, words[0]));
          continue;
        end

        if (words[0] == "end") begin
          if (words.size() != 1) fail($sformatf("%s:%0d: end takes nothing after it", path, line_number));
          block = "";
          key = "";
          continue;
        end

        if (words[0] == "corner" || words[0] == "run" || words[0] == "source") begin
          name = {block, ".", words[0]};
          if (words.size() < 2) fail($sformatf("%s:%0d: %s is empty", path, line_number, name));
          else if (text.exists(name)) fail($sformatf("%s:%0d: %s given twice", path, line_number, name));
          else text[name] = rest_of_line(line);
          key = "";
          continue;
        end

        // A continuation line adds numbers to the key above it.
        if (words[0] == "+") begin
          if (key == "") begin
            fail($sformatf("%s:%0d: a continuation line follows no list", path, line_number));
            continue;
          end
          name = {block, ".", key};
          for (int i = 1; i < words.size(); i++) begin
            if (!is_number(words[i])) begin
              fail($sformatf("%s:%0d: '%s' in %s is not a number", path, line_number, words[i], name));
              break;
            end
            numbers.push_back(words[i].atoreal());
            length[name]++;
          end
          continue;
        end

        key = words[0];
        name = {block, ".", key};
        if (first.exists(name)) begin
          fail($sformatf("%s:%0d: %s given twice", path, line_number, name));
          continue;
        end
        if (words.size() < 2) begin
          fail($sformatf("%s:%0d: %s has no value", path, line_number, name));
          continue;
        end
        first[name] = numbers.size();
        length[name] = 0;
        for (int i = 1; i < words.size(); i++) begin
          if (!is_number(words[i])) begin
            fail($sformatf("%s:%0d: '%s' in %s is not a number", path, line_number, words[i], name));
            break;
          end
          numbers.push_back(words[i].atoreal());
          length[name]++;
        end
      end
      $fclose(fd);

      if (failure == "" && block != "") fail($sformatf("%s: block %s has no end", path, block));
      if (failure == "" && blocks.size() == 0) fail($sformatf("%s: no block in the file", path));
      return failure == "";
    endfunction

    // TABLES
    // Every table must carry its corner, run and source, and every corner must be the same.
    function void require_table(string block);
      if (failure != "") return;
      if (!blocks.exists(block)) begin
        fail({"the parameter file has no table ", block});
        return;
      end
      used[block] = 1;
      if (!text.exists({block, ".corner"}) || !text.exists({block, ".run"}) || !text.exists({block, ".source"})) begin
        fail({"table ", block, " lacks its corner, run or source"});
        return;
      end
      if (corner == "") corner = text[{block, ".corner"}];
      else if (text[{block, ".corner"}] != corner)
        fail({"table ", block, " is at corner ", text[{block, ".corner"}], ", others at ", corner});
    endfunction

    // The index of the key's first number; count 0 accepts any length of two or more.
    function int find(string block, string key, int count);
      string name = {block, ".", key};
      if (failure != "") return 0;
      if (!first.exists(name)) begin
        fail({"table ", block, " has no key ", key});
        return 0;
      end
      used[name] = 1;
      if (count > 0 && length[name] != count) begin
        fail($sformatf("%s holds %0d numbers, %0d expected", name, length[name], count));
        return 0;
      end
      if (count == 0 && length[name] < 2) begin
        fail($sformatf("%s holds %0d numbers, a table needs two or more", name, length[name]));
        return 0;
      end
      return first[name];
    endfunction

    function string block_of(string name);
      for (int i = 0; i < name.len(); i++)
        if (name.getc(i) == ".") return i == 0 ? "" : name.substr(0, i - 1);
      return name;
    endfunction

    // A table or key that the model never read is a misspelling or a file of another layout. With every_table
    // clear, only the keys of the tables that were read are checked, and the other tables are left alone.
    function void refuse_unread(bit every_table);
      if (failure != "") return;
      if (every_table)
        foreach (blocks[block])
          if (!used.exists(block)) begin
            fail({"the parameter file has an unknown table ", block});
            return;
          end
      foreach (first[name])
        if (!used.exists(name) && used.exists(block_of(name))) begin
          fail({"the parameter file has an unknown key ", name});
          return;
        end
    endfunction

    function int count_of(string block, string key);
      string name = {block, ".", key};
      return length.exists(name) ? length[name] : 0;
    endfunction

    function real value(string block, string key);
      int index = find(block, key, 1);
      return failure == "" ? numbers[index] : 0.0;
    endfunction

    function real element(string block, string key, int count, int i);
      int index = find(block, key, count);
      return failure == "" ? numbers[index + i] : 0.0;
    endfunction

  endclass

endpackage
