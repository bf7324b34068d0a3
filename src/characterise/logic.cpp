// ---------------------------------------------------------------------------
// logic.cpp: Liberty boolean expressions
// ---------------------------------------------------------------------------
#include <cctype>
#include <set>

#include <fmt/format.h>

#include "characterise/characterise.hpp"

namespace efsteer::characterisation {

struct Expression::Node {
    enum Kind { Constant, Pin, Not, And, Or, Xor } kind = Constant;
    bool value = false;
    std::string name;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Expression::Node>;

NodePtr make(Expression::Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node   = std::make_shared<Expression::Node>();
    node->kind  = kind;
    node->left  = std::move(left);
    node->right = std::move(right);
    return node;
}

// Precedence, loosest first: | +, & * and juxtaposition, ^, then ! and '.
class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr run() {
        auto node = either();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + text_.substr(at_, 1) + "'");
        return node;
    }

private:
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    [[noreturn]] void fail(const std::string& why) const {
        throw Error(fmt::format("cannot read the expression '{}': {}", text_, why));
    }

    bool starts_term() {
        skip();
        if (at_ >= text_.size()) return false;
        char c = text_[at_];
        return c == '(' || c == '!' || c == '_' || std::isalnum(static_cast<unsigned char>(c));
    }

    NodePtr either() {
        auto node = both();
        for (skip(); at_ < text_.size() && (text_[at_] == '|' || text_[at_] == '+'); skip()) {
            ++at_;
            node = make(Expression::Node::Or, node, both());
        }
        return node;
    }

    NodePtr both() {
        auto node = exclusive();
        while (true) {
            skip();
            if (at_ < text_.size() && (text_[at_] == '&' || text_[at_] == '*')) {
                ++at_;
                node = make(Expression::Node::And, node, exclusive());
            } else if (starts_term()) {
                node = make(Expression::Node::And, node, exclusive());
            } else {
                return node;
            }
        }
    }

    NodePtr exclusive() {
        auto node = unary();
        for (skip(); at_ < text_.size() && text_[at_] == '^'; skip()) {
            ++at_;
            node = make(Expression::Node::Xor, node, unary());
        }
        return node;
    }

    NodePtr unary() {
        skip();
        if (at_ < text_.size() && text_[at_] == '!') {
            ++at_;
            return make(Expression::Node::Not, unary());
        }
        auto node = atom();
        for (skip(); at_ < text_.size() && text_[at_] == '\''; skip()) {
            ++at_;
            node = make(Expression::Node::Not, node);
        }
        return node;
    }

    NodePtr atom() {
        skip();
        if (at_ >= text_.size()) fail("it ends too soon");
        if (text_[at_] == '(') {
            ++at_;
            auto node = either();
            skip();
            if (at_ >= text_.size() || text_[at_] != ')') fail("a ')' is missing");
            ++at_;
            return node;
        }
        std::size_t end = at_;
        while (end < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_')) ++end;
        if (end == at_) fail("unexpected '" + text_.substr(at_, 1) + "'");
        std::string word = text_.substr(at_, end - at_);
        at_              = end;
        auto node        = std::make_shared<Expression::Node>();
        if (word == "0" || word == "1") {
            node->kind  = Expression::Node::Constant;
            node->value = word == "1";
        } else {
            if (std::isdigit(static_cast<unsigned char>(word[0]))) fail("'" + word + "' is no pin");
            node->kind = Expression::Node::Pin;
            node->name = word;
        }
        return node;
    }

    std::string text_;
    std::size_t at_ = 0;
};

bool evaluate_node(const Expression::Node& node, const std::map<std::string, int>& levels) {
    switch (node.kind) {
        case Expression::Node::Constant: return node.value;
        case Expression::Node::Pin: {
            auto found = levels.find(node.name);
            if (found == levels.end()) throw Error(fmt::format("no level is given for {}", node.name));
            return found->second != 0;
        }
        case Expression::Node::Not: return !evaluate_node(*node.left, levels);
        case Expression::Node::And: return evaluate_node(*node.left, levels) && evaluate_node(*node.right, levels);
        case Expression::Node::Or: return evaluate_node(*node.left, levels) || evaluate_node(*node.right, levels);
        case Expression::Node::Xor: return evaluate_node(*node.left, levels) != evaluate_node(*node.right, levels);
    }
    return false;
}

void collect(const Expression::Node& node, std::set<std::string>& names) {
    if (node.kind == Expression::Node::Pin) names.insert(node.name);
    if (node.left) collect(*node.left, names);
    if (node.right) collect(*node.right, names);
}

std::string verilog_of(const Expression::Node& node) {
    switch (node.kind) {
        case Expression::Node::Constant: return node.value ? "1'b1" : "1'b0";
        case Expression::Node::Pin: return node.name;
        case Expression::Node::Not: return "!" + verilog_of(*node.left);
        case Expression::Node::And: return "(" + verilog_of(*node.left) + " & " + verilog_of(*node.right) + ")";
        case Expression::Node::Or: return "(" + verilog_of(*node.left) + " | " + verilog_of(*node.right) + ")";
        case Expression::Node::Xor: return "(" + verilog_of(*node.left) + " ^ " + verilog_of(*node.right) + ")";
    }
    return "";
}

}  // namespace

Expression::Expression() : root_(Parser("1").run()) {}

Expression Expression::parse(const std::string& text) {
    Expression expression;
    expression.root_ = Parser(text).run();
    return expression;
}

bool Expression::evaluate(const std::map<std::string, int>& levels) const { return evaluate_node(*root_, levels); }

std::vector<std::string> Expression::names() const {
    std::set<std::string> names;
    collect(*root_, names);
    return {names.begin(), names.end()};
}

std::string Expression::verilog() const { return verilog_of(*root_); }

}  // namespace efsteer::characterisation
